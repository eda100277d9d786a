`timescale 1ns/1ps

module seq_reset_tb;

    localparam realtime PERIOD   = 100ns;
    localparam int      CASES    = 3;
    localparam int      LEVELS   = 6;
    localparam int      CODES    = 2;
    localparam int      HELD     = 50;  // clocks with PD high
    localparam int      RELEASED = 40;  // clocks after PD falls
    localparam int      RAW_LOW  = 12;  // clocks after PD falls before the lone pg_raw rises
    localparam logic [4:0] TRIM_CODE = 5'd9;  // trim_in once PD falls
    localparam real     IBIAS    = 2e-6;

    logic clk     = 1'b0;
    logic pd      = 1'b1;
    logic pg_raw  = 1'bx;
    logic [4:0] trim_in = 5'bx;
    real  supply  = 0.0;
    real  vref    = 0.0;
    int   unknown = 0;

    always #(PERIOD / 2) clk = ~clk;

    // clock running, stopped low, stopped high
    wire  [CASES - 1:0]  clocks = {1'b1, 1'b0, clk};
    wire  [LEVELS - 1:0] levels [0:CASES - 1];
    wire  [4:0]          codes [0:CASES - 1][0:CODES - 1];
    real                 outputs [0:CASES - 1];
    bit   [LEVELS + CODES:0] reported [0:CASES - 1];

    // DEVICES
    // pg_raw of the lone sequencer is unknown while PD is high, as from an unpowered comparator, and
    // must not reach the outputs. Once PD falls it is driven low, and high after RAW_LOW clocks.
    // trim_in of both is unknown while PD is high, as from registers not yet out of their own reset.
    for (genvar index = 0; index < CASES; index++) begin : held
        logic lone_bias_en, lone_ss_release, lone_pg;
        logic [4:0] lone_trim;
        logic pg;
        real  vout;

        ldo_seq lone (
            .clk        (clocks[index]),
            .pd         (pd),
            .pg_raw     (pg_raw),
            .trim_in    (trim_in),
            .bias_en    (lone_bias_en),
            .ss_release (lone_ss_release),
            .pg         (lone_pg),
            .trim       (lone_trim)
        );

        ldo_model dut (
            .vdd    (supply),
            .vref   (vref),
            .ibias  (IBIAS),
            .iload  (0.0),
            .vsense (vout),
            .pd     (pd),
            .clk    (clocks[index]),
            .trim_in (trim_in),
            .vout   (vout),
            .pg     (pg)
        );

        assign levels[index] = {lone_bias_en, lone_ss_release, lone_pg, dut.bias_en, dut.ss_release, pg};
        assign codes[index][0] = lone_trim;
        assign codes[index][1] = dut.trim;
        always @(vout) outputs[index] = vout;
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
            8:       level_name = "model's sequencer trim";
            7:       level_name = "ldo_seq trim";
            6:       level_name = "model's VOUT";
            5:       level_name = "ldo_seq bias_en";
            4:       level_name = "ldo_seq ss_release";
            3:       level_name = "ldo_seq pg";
            2:       level_name = "model's sequencer bias_en";
            1:       level_name = "model's sequencer ss_release";
            default: level_name = "model's PG";
        endcase
    endfunction

    task automatic report_unknown(input int index, input int bit_index, input string value);
        if (!reported[index][bit_index]) begin
            reported[index][bit_index] = 1'b1;
            unknown++;
            $display("UNKNOWN at %0t: %s, %s is %s", $realtime, case_name(index), level_name(bit_index), value);
        end
    endtask

    // VOUT is unknown when it is not a number.
    task automatic check_known;
        logic level;
        for (int index = 0; index < CASES; index++) begin
            for (int bit_index = 0; bit_index < LEVELS; bit_index++) begin
                level = levels[index][bit_index];
                if (level !== 1'b0 && level !== 1'b1)
                    report_unknown(index, bit_index, $sformatf("%b", level));
            end
            for (int code = 0; code < CODES; code++)
                if ((^codes[index][code]) === 1'bx)
                    report_unknown(index, LEVELS + 1 + code, $sformatf("%b", codes[index][code]));
            if (outputs[index] != outputs[index])
                report_unknown(index, LEVELS, "not a number");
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

        // PD held from time zero
        #(PERIOD / 4);
        check_known;
        repeat (HELD) begin
            #(PERIOD);
            check_known;
        end

        // PD released a quarter period before a rising edge, with every clock as it was
        pd      = 1'b0;
        pg_raw  = 1'b0;
        trim_in = TRIM_CODE;
        for (int clock = 1; clock <= RELEASED; clock++) begin
            #(PERIOD);
            if (clock == RAW_LOW)
                pg_raw = 1'b1;
            check_known;
        end

        // The phase must have moved the running sequencers, or it checked nothing.
        if (held[0].lone_pg !== 1'b1 || held[0].dut.ss_release !== 1'b1)
            $fatal(1, "the running sequencers did not wake within %0d clocks of PD falling", RELEASED);
        if (held[1].lone_bias_en !== 1'b0 || held[2].lone_bias_en !== 1'b0)
            $fatal(1, "a sequencer with its clock stopped moved after PD fell");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
