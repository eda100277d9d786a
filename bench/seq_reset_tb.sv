`timescale 1ns/1ps

module seq_reset_tb;

    localparam realtime PERIOD = 100ns;
    localparam int      CASES  = 3;
    localparam int      LEVELS = 7;
    localparam real     IBIAS  = 2e-6;

    logic clk = 1'b0;
    real  supply = 0.0;
    real  vref   = 0.0;
    int   unknown = 0;

    always #(PERIOD / 2) clk = ~clk;

    // clock running, stopped low, stopped high
    wire  [CASES - 1:0]  clocks = {1'b1, 1'b0, clk};
    wire  [LEVELS - 1:0] levels [0:CASES - 1];
    bit   [LEVELS - 1:0] reported [0:CASES - 1];

    // DEVICES
    // PD is high from time zero. pg_raw of the lone sequencer is unknown, as from an unpowered
    // comparator, and must not reach the outputs.
    for (genvar index = 0; index < CASES; index++) begin : held
        logic lone_bias_en, lone_ss_release, lone_pg;
        logic pg;
        real  vout;

        ldo_seq lone (
            .clk        (clocks[index]),
            .pd         (1'b1),
            .pg_raw     (1'bx),
            .bias_en    (lone_bias_en),
            .ss_release (lone_ss_release),
            .pg         (lone_pg)
        );

        ldo_model dut (
            .vdd    (supply),
            .vref   (vref),
            .ibias  (IBIAS),
            .iload  (0.0),
            .vsense (vout),
            .pd     (1'b1),
            .clk    (clocks[index]),
            .vout   (vout),
            .pg     (pg)
        );

        assign levels[index] = {lone_bias_en, lone_ss_release, lone_pg,
                                dut.bias_en, dut.ss_release, dut.pg, pg};
    end

    // CHECKS
    function automatic string case_name(input int index);
        case (index)
            0:       case_name = "clock running";
            1:       case_name = "clock stopped low";
            default: case_name = "clock stopped high";
        endcase
    endfunction

    function automatic string level_name(input int bit_index);
        case (bit_index)
            6:       level_name = "ldo_seq bias_en";
            5:       level_name = "ldo_seq ss_release";
            4:       level_name = "ldo_seq pg";
            3:       level_name = "model's sequencer bias_en";
            2:       level_name = "model's sequencer ss_release";
            1:       level_name = "model's sequencer pg";
            default: level_name = "model's PG";
        endcase
    endfunction

    task automatic check_known;
        logic level;
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < LEVELS; bit_index++) begin
                level = levels[index][bit_index];
                if (level !== 1'b0 && level !== 1'b1 && !reported[index][bit_index]) begin
                    reported[index][bit_index] = 1'b1;
                    unknown++;
                    $display("UNKNOWN at %0t: %s, %s is %b", $realtime, case_name(index),
                             level_name(bit_index), level);
                end
            end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        if (!$value$plusargs("bench_vdd=%f", supply))
            $fatal(1, "missing +bench_vdd");
        if (!$value$plusargs("bench_vref=%f", vref))
            $fatal(1, "missing +bench_vref");
        for (int index = 0; index < CASES; index++)
            reported[index] = '0;

        #(PERIOD / 4);
        check_known;
        repeat (50) begin
            #(PERIOD);
            check_known;
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
