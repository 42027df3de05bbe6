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

    // Every output is held low while por_n is low. The dac_bridge levels are
    // fixed at the corner supply while VDD ramps, and the flops are unknown
    // until the first reset edge reaches them.
    assign digital_out = por_n ? {ready, cmp_en, cmp_strobe, trim} : 8'b0;

endmodule
