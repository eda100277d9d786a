// Settled output of the real-number model at 0.5 mA, woken with one trim code on TRIM_IN.
`timescale 1ns/1ps

module ldo_model_trim;

    real        vdd, vref, iload, vout, low_v, high_v;
    int         code;
    logic [4:0] trim_code;
    logic       pd, clk, pg;

    ldo_model dut (
        .vdd     (vdd),
        .vref    (vref),
        .ibias   (2e-6),
        .iload   (iload),
        .vsense  (vout),
        .pd      (pd),
        .clk     (clk),
        .trim_in (trim_code),
        .vout    (vout),
        .pg      (pg)
    );

    // SUPPLY AND INPUTS
    initial begin
        if (!$value$plusargs("vdd_v=%g", vdd) || !$value$plusargs("vref_v=%g", vref))
            $fatal(1, "ldo_model_trim: supply or reference not given");
        if (!$value$plusargs("trim_code=%d", code) || code < 0 || code > 31)
            $fatal(1, "ldo_model_trim: no trim code from 0 to 31 given");
        trim_code = 5'(code);
        iload = 0.0;
        pd    = 1'b1;
        clk   = 1'b0;
    end

    always #50 clk = ~clk;

    // LOAD
    // wake-up at 0.5 us, then 0 to 0.5 mA in 1 us at 15 us, as in the step testbench
    initial begin
        #500 pd = 1'b0;
        #14500;
        repeat (1000) #1 iload += 0.5e-6;
        iload = 0.5e-3;
    end

    // MEASURES
    // the output over the last 2 us before 30 us, where the step testbench reads its full-load output
    initial begin
        #28000 low_v = vout;
        high_v = vout;
        repeat (2000) begin
            #1;
            if (vout < low_v) low_v = vout;
            if (vout > high_v) high_v = vout;
        end
        $display("trim_used = %0d", dut.trim);
        $display("settled_v = %.6f", vout);
        $display("drift_mv = %.4f", 1000.0 * (high_v - low_v));
        $finish;
    end

endmodule
