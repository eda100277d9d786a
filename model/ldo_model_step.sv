// Load step of the real-number model, as the transistor step bench drives it.
`timescale 1ns/1ps

module ldo_model_step;

    real  vdd, vref, ibias, iload, vout;
    logic pd, clk, pg;
    real  idle_v, low_v, full_v, high_v;

    ldo_model dut (
        .vdd    (vdd),
        .vref   (vref),
        .ibias  (ibias),
        .iload  (iload),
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
            $fatal(1, "ldo_model_step: supply or reference not given");
        ibias = 2e-6;
        iload = 0.0;
        pd    = 1'b1;
        clk   = 1'b0;
    end

    always #50 clk = ~clk;

    // LOAD
    // 0 to 0.5 mA in 1 us at 15 us and back at 30 us, after a wake-up from power-down at 0.5 us
    initial begin
        #500 pd = 1'b0;
        #14500;
        repeat (1000) #1 iload += 0.5e-6;
        #14000;
        repeat (1000) #1 iload -= 0.5e-6;
        iload = 0.0;
    end

    // MEASURES
    initial begin
        #14900 idle_v = vout;
        low_v = vout;
        #100;
        repeat (14000) begin
            #1 if (vout < low_v) low_v = vout;
        end
        #900 full_v = vout;
        high_v = vout;
        #100;
        repeat (14000) begin
            #1 if (vout > high_v) high_v = vout;
        end
        $display("idle_v = %.6f", idle_v);
        $display("full_v = %.6f", full_v);
        $display("undershoot_mv = %.4f", 1000.0 * (idle_v - low_v));
        $display("overshoot_mv = %.4f", 1000.0 * (high_v - full_v));
        $display("pg_at_end = %0d", pg);
        $finish;
    end

endmodule
