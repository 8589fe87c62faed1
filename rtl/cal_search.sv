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
        MEASURE,
        APPLY,
        FINISHED
    } state_t;

    // Sequence timing in cycles
    localparam int WAIT_CYCLES  = 26;
    localparam int HOLD_EDGE    = 5;
    localparam int CODE_CYCLES  = HOLD_EDGE + 2;
    localparam int APPLY_CYCLES = 4;
    localparam int COUNT_BITS   = $clog2(WAIT_CYCLES > CODE_CYCLES ? WAIT_CYCLES : CODE_CYCLES);

    // Count at each step. A rising-edge step reads the count before its edge,
    // a falling-edge step the count of its cycle.
    localparam logic [COUNT_BITS-1:0] WAIT_LAST   = COUNT_BITS'(WAIT_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] RESET_LAST  = '0;
    localparam logic [COUNT_BITS-1:0] HOLD_COUNT  = COUNT_BITS'(HOLD_EDGE);
    localparam logic [COUNT_BITS-1:0] DECIDE_LAST = COUNT_BITS'(CODE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] APPLY_LAST  = COUNT_BITS'(APPLY_CYCLES - 1);
    localparam logic [2:0]            CODE_LAST   = 3'd7;

    state_t                state;
    logic [1:0]            reset_sync;
    logic                  search_rst_n;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            best;
    logic                  role, win, next_role;
    logic                  present_on, best_on, hold_keep;
    logic                  strobe_on, strobe_keep;

    // A switch or strobe that rises on a rising edge and falls on the
    // following falling edge is the AND of a rising-edge flop and a
    // falling-edge flop. Only one of the pair moves on any clock edge, so
    // the output cannot glitch. The two hold switches share the falling-edge
    // flop, and only the one whose rising-edge flop is set moves.
    assign samp_present = present_on & hold_keep;
    assign samp_best    = best_on & hold_keep;
    assign cmp_clk      = strobe_on & strobe_keep;

    // role 0 keeps the best level on the capacitor named best and samples
    // each code on present, role 1 the other way round. cmp is high when
    // present exceeds best, so it means a win only while role is 0.
    assign win       = (code == 3'd0) || (cmp ^ role);
    assign next_role = role ^ win;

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
            role       <= 1'b0;
            det_en     <= 1'b0;
            det_rst    <= 1'b0;
            done       <= 1'b0;
            present_on <= 1'b0;
            best_on    <= 1'b0;
            strobe_on  <= 1'b0;
        end else begin
            count <= count + 1'b1;

            case (state)
                IDLE: begin
                    det_en <= 1'b1;
                    count  <= '0;
                    state  <= SETTLE;
                end

                SETTLE: begin
                    det_en <= 1'b1;
                    if (count == WAIT_LAST) begin
                        code       <= '0;
                        det_rst    <= 1'b1;
                        present_on <= 1'b1;
                        count      <= '0;
                        state      <= MEASURE;
                    end
                end

                MEASURE: begin
                    det_en <= 1'b1;
                    if (count == RESET_LAST)
                        det_rst <= 1'b0;

                    if (count == HOLD_COUNT) begin
                        present_on <= 1'b0;
                        best_on    <= 1'b0;
                        strobe_on  <= 1'b1;
                    end

                    // Decide, then the next code or the best one after the last
                    if (count == DECIDE_LAST) begin
                        strobe_on <= 1'b0;
                        role      <= next_role;
                        count     <= '0;
                        if (win)
                            best <= code;

                        if (code == CODE_LAST) begin
                            code   <= win ? code : best;
                            det_en <= 1'b0;
                            state  <= APPLY;
                        end else begin
                            code       <= code + 3'd1;
                            det_rst    <= 1'b1;
                            present_on <= !next_role;
                            best_on    <= next_role;
                        end
                    end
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
        end
    end

    // -------------------------------------------------------------------------
    // Falling-edge ends of the hold switches and the strobe
    // -------------------------------------------------------------------------

    always_ff @(negedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            hold_keep   <= 1'b1;
            strobe_keep <= 1'b1;
        end else begin
            hold_keep   <= !(state == MEASURE && count == HOLD_COUNT);
            strobe_keep <= !(state == MEASURE && count == DECIDE_LAST);
        end
    end

endmodule
