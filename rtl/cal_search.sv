// -----------------------------------------------------------------------------
// cal_search.sv - tank code search of crux_tune
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [2:0] code,
    output logic       det_en,
    output logic       det_rst,
    output logic       samp_present,
    output logic       samp_best,
    output logic       cmp_clk,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        PRESENT,
        BEST,
        APPLY,
        FINISHED
    } state_t;

    // Count at each step. A rising-edge step reads the count before its edge,
    // a falling-edge step the count of its cycle.
    localparam logic [4:0] SETTLE_LAST  = 5'd31;
    localparam logic [4:0] RESET_LAST   = 5'd0;
    localparam logic [4:0] HOLD_EDGE    = 5'd9;
    localparam logic [4:0] STROBE_EDGE  = 5'd9;
    localparam logic [4:0] DECIDE_EDGE  = 5'd10;
    localparam logic [4:0] PRESENT_LAST = 5'd11;
    localparam logic [4:0] BEST_LAST    = 5'd9;
    localparam logic [4:0] APPLY_LAST   = 5'd3;
    localparam logic [2:0] CODE_LAST    = 3'd7;

    state_t     state;
    logic [1:0] reset_sync;
    logic       search_rst_n;
    logic [4:0] count;
    logic [2:0] best;
    logic       present_on, present_keep;
    logic       best_on, best_keep;
    logic       strobe_on, strobe_keep;

    // A switch or strobe that rises on a rising edge and falls on the
    // following falling edge is the AND of a rising-edge flop and a
    // falling-edge flop. Only one of the pair moves on any clock edge, so
    // the output cannot glitch.
    assign samp_present = present_on & present_keep;
    assign samp_best    = best_on & best_keep;
    assign cmp_clk      = strobe_on & strobe_keep;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    // rst_n resets every flop at once and is released on the second rising
    // edge, so every flop of the sequence leaves reset in the same cycle.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign search_rst_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Sequence on the rising edge
    // -------------------------------------------------------------------------
    // count is the number of rising edges since the state was entered.
    // det_en is registered from the state entered on every edge, so it is
    // high exactly from the wait to the last comparison and a missed edge
    // cannot leave it low for the rest of the search.

    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state      <= IDLE;
            count      <= '0;
            code       <= '0;
            best       <= '0;
            det_en     <= 1'b0;
            det_rst    <= 1'b0;
            done       <= 1'b0;
            present_on <= 1'b0;
            best_on    <= 1'b0;
            strobe_on  <= 1'b0;
        end else begin
            count <= count + 5'd1;

            case (state)
                IDLE: begin
                    det_en <= 1'b1;
                    count  <= '0;
                    state  <= SETTLE;
                end

                SETTLE: begin
                    det_en <= 1'b1;
                    if (count == SETTLE_LAST) begin
                        code       <= '0;
                        det_rst    <= 1'b1;
                        present_on <= 1'b1;
                        count      <= '0;
                        state      <= PRESENT;
                    end
                end

                PRESENT: begin
                    det_en <= 1'b1;
                    if (count == RESET_LAST)
                        det_rst <= 1'b0;

                    if (count == STROBE_EDGE) begin
                        present_on <= 1'b0;
                        strobe_on  <= 1'b1;
                    end

                    if (count == DECIDE_EDGE) begin
                        strobe_on <= 1'b0;
                        if (cmp || code == '0) begin
                            best    <= code;
                            det_rst <= 1'b1;
                            best_on <= 1'b1;
                            count   <= '0;
                            state   <= BEST;
                        end
                    end
                end

                BEST: begin
                    det_en <= 1'b1;
                    if (count == RESET_LAST)
                        det_rst <= 1'b0;

                    if (count == BEST_LAST)
                        best_on <= 1'b0;
                end

                APPLY: begin
                    det_en <= 1'b0;
                    if (count == APPLY_LAST) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: begin
                    det_en <= 1'b0;
                    count  <= count;
                end
            endcase

            // Next code, or the best one after the last
            if ((state == PRESENT && count == PRESENT_LAST) ||
                (state == BEST && count == BEST_LAST)) begin
                count <= '0;
                if (code == CODE_LAST) begin
                    code   <= best;
                    det_en <= 1'b0;
                    state  <= APPLY;
                end else begin
                    code       <= code + 3'd1;
                    det_rst    <= 1'b1;
                    present_on <= 1'b1;
                    state      <= PRESENT;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Falling-edge ends of the hold switches and the strobe
    // -------------------------------------------------------------------------

    always_ff @(negedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            present_keep <= 1'b1;
            best_keep    <= 1'b1;
            strobe_keep  <= 1'b1;
        end else begin
            present_keep <= !(state == PRESENT && count == HOLD_EDGE);
            best_keep    <= !(state == BEST && count == BEST_LAST);
            strobe_keep  <= !(state == PRESENT && count == DECIDE_EDGE);
        end
    end

endmodule
