// -----------------------------------------------------------------------------
// cal_search_cosim.sv - cal_search as an ngspice d_cosim model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps the first node of each SPICE vector onto the top bit.
module cal_search_cosim (
    input  wire [2:0] spice_in,
    output wire [8:0] spice_out
);

    wire       clk, rst_n, cmp;
    wire [2:0] code;
    wire       det_en, det_rst, samp_present, samp_best, cmp_clk, done;

    assign {clk, rst_n, cmp} = spice_in;  // [clk rst_n cmp]

    assign spice_out = {code, det_en, det_rst, samp_present, samp_best,
                        cmp_clk, done};   // [code2 code1 code0 det_en det_rst samp_present samp_best cmp_clk done]

    cal_search search (
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp          (cmp),
        .code         (code),
        .det_en       (det_en),
        .det_rst      (det_rst),
        .samp_present (samp_present),
        .samp_best    (samp_best),
        .cmp_clk      (cmp_clk),
        .done         (done)
    );

endmodule
