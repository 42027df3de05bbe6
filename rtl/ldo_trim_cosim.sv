// Trim logic packed into one input and one output vector for ngspice d_cosim.

`timescale 1ns / 1ps

module ldo_trim_cosim (
    input  logic [4:0] digital_in,   // clk, por_n, rail_ok, vdd_ok, cmp
    output logic [7:0] digital_out   // ready, cmp_en, cmp_strobe, trim[4:0]
);

    logic       clk;
    logic       por_n;
    logic       rail_ok;
    logic       vdd_ok;
    logic       cmp;
    logic [4:0] trim;
    logic       ready;
    logic       cmp_en;
    logic       cmp_strobe;

    assign {clk, por_n, rail_ok, vdd_ok, cmp} = digital_in;

    ldo_trim trim_logic (
        .clk        (clk),
        .por_n      (por_n),
        .rail_ok    (rail_ok),
        .vdd_ok     (vdd_ok),
        .cmp        (cmp),
        .trim       (trim),
        .ready      (ready),
        .cmp_en     (cmp_en),
        .cmp_strobe (cmp_strobe)
    );

    // The reset values are driven from por_n itself, because the flops stay
    // unknown in Icarus until the shim delivers the first reset edge.
    localparam logic [7:0] RESET_OUT = {3'b000, 5'b10000};  // trim at code 16

    assign digital_out = por_n ? {ready, cmp_en, cmp_strobe, trim} : RESET_OUT;

endmodule
