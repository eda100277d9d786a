// Wake-up sequencer of the LDO: bias enable, soft-start release, qualified power good and the trim code.
`timescale 1ns/1ps

module ldo_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic       pg_raw,
    input  logic [4:0] trim_in,
    output logic       bias_en,
    output logic       ss_release,
    output logic       pg,
    output logic [4:0] trim
);

    localparam int BIAS_CLOCKS    = 8;
    localparam int QUALIFY_CLOCKS = 16;
    localparam int DROP_CLOCKS    = 8;
    localparam int WALK_CLOCKS    = 8;
    localparam logic [4:0] TRIM_RESET = 5'd16;  // the untrimmed ratio

    logic       reset;
    logic       gated_clk;
    logic [1:0] wake_sync;
    logic [1:0] good_sync;
    logic [3:0] count;
    logic       good;
    logic [4:0] trim_meta;
    logic [4:0] trim_sync;
    logic [4:0] trim_last;
    logic [4:0] trim_target;
    logic [2:0] walk_count;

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
    // The first gated edge can land inside the reset recovery window. Only the synchronisers
    // then see data that differs from their reset value, so count, ss_release and pg are
    // held at zero until bias_en is set.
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

    // TRIM_IN SYNCHRONISER
    // The bits of a code that changes near an edge can be taken from the old and the new code,
    // so the target only takes a synchronised code that is the same on two clocks in a row.
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) begin
            trim_meta   <= TRIM_RESET;
            trim_sync   <= TRIM_RESET;
            trim_last   <= TRIM_RESET;
            trim_target <= TRIM_RESET;
        end else begin
            trim_meta <= trim_in;
            trim_sync <= trim_meta;
            trim_last <= trim_sync;
            if (trim_sync == trim_last)
                trim_target <= trim_sync;
        end

    // TRIM REGISTER
    // The code is loaded in one step during the bias wait, before the ramp sets the output. Once
    // power is good, a changed code is walked one step every WALK_CLOCKS (about 2 mV at the output),
    // so the output never jumps. Between the ramp and power good the code is held.
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) begin
            trim       <= TRIM_RESET;
            walk_count <= '0;
        end else if (bias_en && !ss_release) begin
            trim       <= trim_target;
            walk_count <= '0;
        end else if (!pg || trim == trim_target) begin
            walk_count <= '0;
        end else if (walk_count == 3'(WALK_CLOCKS - 1)) begin
            walk_count <= '0;
            trim       <= trim_target > trim ? trim + 5'd1 : trim - 5'd1;
        end else begin
            walk_count <= walk_count + 3'd1;
        end

endmodule
