// The sequencer beside one regulator macro, as a chip places them.
`timescale 1ns/1ps

module ldo_chip (
    input  logic clk,
    input  logic pd,
    input  logic vref,
    input  logic ibias,
    input  logic vsense,
    output logic pg
);

    logic bias_en;
    logic ss_release;
    logic pg_raw;

    ldo_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .pg_raw     (pg_raw),
        .bias_en    (bias_en),
        .ss_release (ss_release),
        .pg         (pg)
    );

    // Supplies VDD, VSS and VOUT are joined by the power grid.
    ldo_top regulator (
        .VREF       (vref),
        .IBIAS      (ibias),
        .VSENSE     (vsense),
        .PD         (pd),
        .BIAS_EN    (bias_en),
        .SS_RELEASE (ss_release),
        .PG_RAW     (pg_raw)
    );

endmodule
