// Wake-up sequencer of the LDO: bias enable, soft-start release and qualified power good.
`timescale 1ns/1ps

module ldo_seq (
    input  logic clk,
    input  logic pd,
    input  logic pg_raw,
    output logic bias_en,
    output logic ss_release,
    output logic pg
);

    localparam int BIAS_CLOCKS    = 8;
    localparam int QUALIFY_CLOCKS = 16;
    localparam int DROP_CLOCKS    = 8;

    logic       reset;
    logic       gated_clk;
    logic [1:0] wake_sync;
    logic [1:0] good_sync;
    logic [3:0] count;
    logic       good;

    // RESET
    // d_cosim applies the time-zero level of pd before any process starts, so a pd held high
    // from the start gives no posedge. Simulation takes the reset 1 ps late to make one.
`ifdef SYNTHESIS
    assign reset = pd;
`else
    assign #1ps reset = pd;
`endif

    // CLOCK GATE
    // The kit cell is instantiated directly so that only its latch sees the clock in power-down.
    (* keep *)
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (~pd)
    );

    // PD RELEASE SYNCHRONISER
    always_ff @(posedge gated_clk or posedge reset)
        if (reset)
            wake_sync <= 2'b00;
        else
            wake_sync <= {wake_sync[0], 1'b1};

    assign bias_en = wake_sync[1];

    // PG_RAW SYNCHRONISER
    always_ff @(posedge gated_clk or posedge reset)
        if (reset)
            good_sync <= 2'b00;
        else
            good_sync <= {good_sync[0], pg_raw};

    assign good = good_sync[1];

    // BIAS WAIT AND QUALIFY
    // The first gated edge can land inside the reset recovery window. Only wake_sync and
    // good_sync then see data that differs from their reset value, so count, ss_release
    // and pg are held at zero until bias_en is set.
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) begin
            count      <= '0;
            ss_release <= 1'b0;
            pg         <= 1'b0;
        end else if (!bias_en) begin
            count <= '0;
        end else if (!ss_release) begin
            if (count == 4'(BIAS_CLOCKS - 1)) begin
                count      <= '0;
                ss_release <= 1'b1;
            end else begin
                count <= count + 4'd1;
            end
        end else if (good == pg) begin
            count <= '0;
        end else if (count == (pg ? 4'(DROP_CLOCKS - 1) : 4'(QUALIFY_CLOCKS - 1))) begin
            count <= '0;
            pg    <= ~pg;
        end else begin
            count <= count + 4'd1;
        end

endmodule
