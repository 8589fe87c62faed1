// -----------------------------------------------------------------------------
// cal_search_reset_tb.sv - unknown outputs of cal_search after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_search_reset_tb;

    localparam real HALF_PERIOD = 5.0;
    localparam int  DONE_LIMIT  = 400;
    localparam int  SEED        = 20250114;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------
    // Every input starts unknown, as at power-up before the clock, the reset
    // source and the comparator have settled.

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       cmp   = 1'bx;
    logic       clock_running = 1'b0;
    logic [2:0] code;
    logic       det_en, det_rst, samp_present, samp_best, cmp_clk, done;

    // Every port joins the signal of its own name
    cal_search dut (.*);

    always #(HALF_PERIOD)
        if (clock_running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // In the latched phase the comparator is unknown until its first strobe
    // and then keeps each decision. In the windowed phase it is unknown
    // except from its decision to just after the edge that samples it.

    logic windowed = 1'b0;
    int   seed     = SEED;

    always @(posedge cmp_clk) begin
        #(1.0 + ($unsigned($random(seed)) % 3000) / 1000.0);
        cmp = $random(seed);
        if (windowed) begin
            @(posedge clk);
            #0.1;
            cmp = 1'bx;
        end
    end

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    // Each output found unknown once the reset is asserted counts once in
    // each phase of the test. Outputs are read 1 ps after they move, so the
    // order in which the flops of one edge update does not count.

    logic [8:0] outputs;
    logic [8:0] found;
    logic       checking = 1'b0;
    int         unknown_outputs = 0;
    string      phase_name = "";

    string output_names [9] = '{"done", "cmp_clk", "samp_best", "samp_present",
                                "det_rst", "det_en", "code[0]", "code[1]", "code[2]"};

    assign outputs = {code, det_en, det_rst, samp_present, samp_best, cmp_clk, done};

    task automatic check_outputs();
        if (!checking)
            return;
        for (int i = 0; i < 9; i++)
            if ($isunknown(outputs[i]) && !found[i]) begin
                found[i] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %s: %s is %b at %0.3f ns", phase_name, output_names[i],
                         outputs[i], $realtime);
            end
    endtask

    always @(outputs) begin
        #0.001;
        check_outputs();
    end

    always @(clk) begin
        #0.5;
        check_outputs();
    end

    task automatic begin_phase(input string name);
        phase_name = name;
        found      = '0;
        #0.001;
        checking = 1'b1;
        check_outputs();
    endtask

    // -------------------------------------------------------------------------
    // Phases
    // -------------------------------------------------------------------------

    int errors = 0;

    task automatic run_to_done(input string name);
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            errors++;
            $display("FAIL %s: no done within %0d cycles", name, DONE_LIMIT);
        end
        repeat (20) @(posedge clk);
    endtask

    initial begin
        // Reset asserted with the clock still unknown
        #7.3;
        rst_n = 1'b0;
        begin_phase("power-up");
        #40;
        clock_running = 1'b1;
        repeat (4) @(posedge clk);

        // First search with the comparator unknown until its first strobe
        #3.7;
        rst_n = 1'b1;
        run_to_done("latched");

        // Comparator unknown outside its decision windows, with a reset in
        // mid-search
        windowed = 1'b1;
        @(posedge clk);
        #6.1;
        rst_n = 1'b0;
        begin_phase("windowed");
        repeat (3) @(posedge clk);
        #2.9;
        rst_n = 1'b1;
        repeat (57) @(posedge clk);
        #4.4;
        if (done !== 1'b0 || det_en !== 1'b1) begin
            errors++;
            $display("FAIL windowed: the reset meant for mid-search comes outside the search");
        end
        rst_n = 1'b0;
        #0.001;
        check_outputs();
        repeat (2) @(posedge clk);
        #8.2;
        rst_n = 1'b1;
        run_to_done("windowed");

        // A search that never ends leaves the test incomplete
        if (errors > 0)
            $fatal(1, "reset test incomplete");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
