// Power-down of the real-number model at no load, as the transistor kick bench drives it.
`timescale 1ns/1ps

module ldo_model_kick;

    real  vdd, vref, vout, peak_v, settled_v;
    logic pd, clk, pg;

    ldo_model dut (
        .vdd    (vdd),
        .vref   (vref),
        .ibias  (2e-6),
        .iload  (0.0),
        .vsense (vout),
        .pd     (pd),
        .clk    (clk),
        .trim_in (5'd16),
        .vout   (vout),
        .pg     (pg)
    );

    // SUPPLY AND INPUTS
    initial begin
        if (!$value$plusargs("vdd_v=%g", vdd) || !$value$plusargs("vref_v=%g", vref))
            $fatal(1, "ldo_model_kick: supply or reference not given");
        pd  = 1'b1;
        clk = 1'b0;
    end

    always #50 clk = ~clk;

    // PD falls at 1 us and rises at 10 us, between clock edges
    // The model wakes through its sequencer, so it gets about 5 us more than its own wake-up to settle.
    initial begin
        #1025 pd = 1'b0;
        #8975 settled_v = vout;
        pd = 1'b1;

        // MEASURES
        peak_v = vout;
        repeat (1000) begin
            #1 if (vout > peak_v) peak_v = vout;
        end
        $display("kick_settled_v = %.6g", settled_v);
        $display("kick_peak_v = %.6g", peak_v);
        $display("kick_end_v = %.6g", vout);
        $finish;
    end

endmodule
