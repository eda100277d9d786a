// The sequencer beside one regulator macro, as a chip places them.
`timescale 1ns/1ps

module ldo_chip (
    input  logic clk,
    input  logic pd,
    input  logic vref,
    input  logic ibias,
    input  logic vsense,
    input  logic [4:0] trim_in,
    output logic pg
);

    logic bias_en;
    logic ss_release;
    logic pg_raw;
    logic [4:0] trim;

    ldo_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .pg_raw     (pg_raw),
        .trim_in    (trim_in),
        .bias_en    (bias_en),
        .ss_release (ss_release),
        .pg         (pg),
        .trim       (trim)
    );

    // Supplies VDD, VSS and VOUT are joined by the power grid.
    ldo_top regulator (
        .VREF       (vref),
        .IBIAS      (ibias),
        .VSENSE     (vsense),
        .PD         (pd),
        .BIAS_EN    (bias_en),
        .SS_RELEASE (ss_release),
        .PG_RAW     (pg_raw),
        .TRIM0      (trim[0]),
        .TRIM1      (trim[1]),
        .TRIM2      (trim[2]),
        .TRIM3      (trim[3]),
        .TRIM4      (trim[4])
    );

endmodule
