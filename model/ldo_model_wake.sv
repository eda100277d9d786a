// Wake-up of the real-number model, as the transistor wake bench drives it.
`timescale 1ns/1ps

module ldo_model_wake;

    localparam real LOAD_OHMS = 1800.0;

    real     vdd, vref, iload, vout;
    logic    pd, clk, pg;
    realtime pd_fall;

    ldo_model dut (
        .vdd    (vdd),
        .vref   (vref),
        .ibias  (2e-6),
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
            $fatal(1, "ldo_model_wake: supply or reference not given");
        iload = 0.0;
        pd    = 1'b1;
        clk   = 1'b0;
    end

    always #50 clk = ~clk;

    // the resistive load, sampled between the model's steps
    always #1 iload = vout / LOAD_OHMS;

    // PD falls at 1 us, between clock edges
    initial begin
        #1025 pd = 1'b0;
        pd_fall = $realtime;
    end

    // MEASURE
    // A power good that never comes is a result of the circuit, so it is reported, not a stop.
    initial begin
        @(posedge pg);
        $display("pg_seen = 1");
        $display("t_pg_us = %.4f", ($realtime - pd_fall) / 1000.0);
        $finish;
    end

    initial begin
        #12000 $display("pg_seen = 0");
        $finish;
    end

endmodule
