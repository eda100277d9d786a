`timescale 1ns/1ps

module seq_tb;

    // SEQUENCE IN CLOCKS
    localparam int WAKE_SYNC = 2;  // PD release to bias_en
    localparam int BIAS      = 8;  // bias_en to ss_release
    localparam int RAW_SYNC  = 2;  // pg_raw synchroniser
    localparam int QUALIFY   = 16;
    localparam int DROP      = 8;
    localparam int TRIM_SYNC = 4;              // trim_in to the walk target, synchroniser and filter
    localparam int TRIM_LOAD = TRIM_SYNC + 1;  // PD release to TRIM at the code, in the bias wait
    localparam int WALK      = 8;              // clocks per trim step
    localparam int MAX_EDGES = 200;
    localparam logic [4:0] TRIM_RESET = 5'd16;

    localparam realtime PERIOD    = 100ns;
    localparam real     LOAD_OHMS = 1800.0;
    localparam real     IBIAS     = 2e-6;
    localparam real     VOUT_OFF  = 0.1;  // highest output allowed in power-down
    localparam int      SETTLE    = 50;   // clocks of PD before each wake of the model
    localparam realtime CLOCK_PHASE = 0.5ns;

    typedef enum int {WHOLE, SYNCHRONISER, BIAS_WAIT, RAMP, QUALIFYING, GOOD} phase_t;
    typedef enum int {AFTER_RISE, AFTER_FALL, BEFORE_RISE} release_t;

    // BENCH SIGNALS
    logic clk         = 1'b0;
    bit   clock_on    = 1'b1;
    logic pd          = 1'b1;
    logic lone_pd     = 1'b1;
    logic lone_pg_raw = 1'b0;
    logic lone_bias_en, lone_ss_release, lone_pg;
    logic [4:0] lone_trim_in  = TRIM_RESET;
    logic [4:0] model_trim_in = TRIM_RESET;
    logic [4:0] lone_trim;
    logic pg;
    real  vdd   = 0.0;
    real  vref  = 0.0;
    real  iload = 0.0;
    real  vout, vsense;
    real  supply;
    int   failures = 0;
    realtime raw_moved = -1.0;

    bit plan [1:MAX_EDGES + 1];  // pg_raw of the lone sequencer, sampled at each edge
    int planned;

    // walk target as the sequencer sees it, and clocks since its last step or since it sat on the target
    logic [4:0] walk_target;
    int         walk_age;

    // DEVICES
    ldo_model dut (
        .vdd    (vdd),
        .vref   (vref),
        .ibias  (IBIAS),
        .iload  (iload),
        .vsense (vsense),
        .pd     (pd),
        .clk    (clk),
        .trim_in (model_trim_in),
        .vout   (vout),
        .pg     (pg)
    );

    ldo_seq lone (
        .clk        (clk),
        .pd         (lone_pd),
        .pg_raw     (lone_pg_raw),
        .trim_in    (lone_trim_in),
        .bias_en    (lone_bias_en),
        .ss_release (lone_ss_release),
        .pg         (lone_pg),
        .trim       (lone_trim)
    );

    // CLOCK AND LOAD
    // Clock edges fall half-way between the model's 1 ns steps, so that pg_raw never moves at an
    // edge and the bench samples what the synchroniser samples. The clock stops in whatever state
    // it has when clock_on falls.
    initial begin
        #(CLOCK_PHASE);
        forever begin
            #(PERIOD / 2);
            if (clock_on)
                clk = ~clk;
        end
    end

    always @(dut.pg_raw)
        raw_moved = $realtime;

    assign vsense = vout;

    // The load is a 1.8 kOhm resistor, so the current follows the output one step late to avoid a
    // zero-delay loop through the model.
    always begin
        #1ns;
        iload = vout > 0.0 ? vout / LOAD_OHMS : 0.0;
    end

    // HELPERS
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t: %s", $realtime, message);
    endtask

    function automatic logic [2:0] outputs(input bit model);
        outputs = model ? {dut.bias_en, dut.ss_release, pg} : {lone_bias_en, lone_ss_release, lone_pg};
    endfunction

    function automatic logic [4:0] trim_code(input bit model);
        trim_code = model ? dut.trim : lone_trim;
    endfunction

    function automatic logic [4:0] trim_input(input bit model);
        trim_input = model ? model_trim_in : lone_trim_in;
    endfunction

    task automatic set_trim_input(input bit model, input logic [4:0] code);
        if (model)
            model_trim_in = code;
        else
            lone_trim_in = code;
    endtask

    function automatic string output_name(input int index);
        case (index)
            2:       output_name = "bias_en";
            1:       output_name = "ss_release";
            default: output_name = "pg";
        endcase
    endfunction

    task automatic clear_plan;
        planned = 0;
    endtask

    task automatic add_plan(input bit level, input int clocks);
        repeat (clocks) begin
            planned++;
            plan[planned] = level;
        end
    endtask

    function automatic bit planned_level(input int edge_number);
        planned_level = edge_number <= planned ? plan[edge_number] : plan[planned];
    endfunction

    task automatic expect_reset(input bit model, input string where);
        logic [2:0] levels;
        levels = outputs(model);
        for (int index = 2; index >= 0; index--)
            if (levels[index] !== 1'b0)
                fail($sformatf("%s: %s is %b, expected 0", where, output_name(index), levels[index]));
        if (trim_code(model) !== TRIM_RESET)
            fail($sformatf("%s: trim is %0d, expected %0d", where, trim_code(model), TRIM_RESET));
    endtask

    // POWER-DOWN
    // The clock is stopped before PD rises, so the outputs must clear through the asynchronous reset.
    task automatic power_down(input bit model, input bit clock_low, input string name);
        if (clock_low) begin
            @(negedge clk);
            #(PERIOD / 4);
        end
        clock_on = 1'b0;
        if (model)
            pd = 1'b1;
        else
            lone_pd = 1'b1;

        #1ns;
        expect_reset(model, {name, ", 1 ns after PD, clock stopped"});
        #(5 * PERIOD);
        expect_reset(model, {name, ", PD held, clock stopped"});

        clock_on = 1'b1;
        repeat (5) @(posedge clk);
        #(PERIOD / 4);
        expect_reset(model, {name, ", PD held, clock running"});
    endtask

    task automatic settle(input bit model, input int clocks, input string name);
        clock_on = 1'b1;
        repeat (clocks) @(posedge clk);
        #(PERIOD / 4);
        expect_reset(model, {name, ", before PD falls"});
    endtask

    // ONE WAKE-UP
    // Edge k is the k-th rising clock edge after PD falls. The expected outputs are worked out from
    // the pg_raw level sampled at every edge, as runs of high and low samples. The trace lists each
    // output edge, so that a case can also be compared with a sequence worked out by hand.
    task automatic wake(
        input string    name,
        input bit       model,
        input int       edges,
        input release_t release_point,
        input phase_t   phase,
        input string    expected_trace
    );
        bit         raw [0:MAX_EDGES];
        bit         good;
        bit         reported [0:5];
        logic [2:0] expected, levels, previous;
        logic [4:0] expected_trim;
        int         high_run, low_run, pg_rose;
        bit         stopped;
        string      trace;
        realtime    edge_time;

        high_run = 0;
        low_run  = 0;
        pg_rose  = 0;
        stopped  = 1'b0;
        trace    = "";
        expected = 3'b000;
        previous = 3'b000;
        for (int index = 0; index <= 5; index++)
            reported[index] = 1'b0;

        // release PD
        case (release_point)
            AFTER_RISE:  begin @(posedge clk); #(PERIOD / 4); end
            AFTER_FALL:  begin @(negedge clk); #(PERIOD / 4); end
            BEFORE_RISE: begin @(negedge clk); #(PERIOD / 2 - 1ns); end
        endcase
        if (model) begin
            pd = 1'b0;
        end else begin
            lone_pg_raw = planned_level(1);
            lone_pd     = 1'b0;
        end

        for (int k = 1; k <= edges && !stopped; k++) begin
            @(posedge clk);
            edge_time = $realtime;
            raw[k] = model ? dut.pg_raw : lone_pg_raw;
            #(PERIOD / 4);
            if (model && raw_moved == edge_time)
                fail($sformatf("%s: pg_raw moved at clock %0d, so its sample is ambiguous", name, k));
            if (!model)
                lone_pg_raw = planned_level(k + 1);

            // expected outputs
            good = k > RAW_SYNC ? raw[k - RAW_SYNC] : 1'b0;
            high_run = good && k > WAKE_SYNC + BIAS ? high_run + 1 : 0;
            low_run  = good ? 0 : low_run + 1;
            expected[2] = k >= WAKE_SYNC;
            expected[1] = k >= WAKE_SYNC + BIAS;
            if (!expected[0] && high_run >= QUALIFY)
                expected[0] = 1'b1;
            else if (expected[0] && low_run >= DROP)
                expected[0] = 1'b0;

            // compare, reporting the first difference of each output
            levels = outputs(model);
            for (int index = 2; index >= 0; index--) begin
                if (levels[index] !== expected[index] && !reported[index]) begin
                    reported[index] = 1'b1;
                    fail($sformatf("%s: %s is %b after clock %0d, expected %b",
                                   name, output_name(index), levels[index], k, expected[index]));
                end
                if (levels[index] !== previous[index])
                    trace = {trace, trace == "" ? "" : " ",
                             $sformatf("%s%s%0d", output_name(index), levels[index] ? "+" : "-", k)};
            end
            previous = levels;

            // trim code, loaded once in the bias wait and then held at a constant trim_in
            expected_trim = k >= TRIM_LOAD ? trim_input(model) : TRIM_RESET;
            if (trim_code(model) !== expected_trim && !reported[5]) begin
                reported[5] = 1'b1;
                fail($sformatf("%s: trim is %0d after clock %0d, expected %0d",
                               name, trim_code(model), k, expected_trim));
            end

            if (model && raw[k] && !expected[1] && !reported[4]) begin
                reported[4] = 1'b1;
                fail($sformatf("%s: pg_raw is high at clock %0d, before ss_release", name, k));
            end
            if (expected[0] && pg_rose == 0)
                pg_rose = k;

            // phase in which PD is asserted
            case (phase)
                SYNCHRONISER: stopped = k == 1;
                BIAS_WAIT:    stopped = k == WAKE_SYNC + BIAS / 2;
                RAMP:         stopped = expected[1] && !expected[0] && !raw[k] && high_run == 0;
                QUALIFYING:   stopped = !expected[0] && high_run == QUALIFY / 2;
                GOOD:         stopped = pg_rose > 0 && k == pg_rose + 4;
                default:      stopped = 1'b0;
            endcase
        end

        $display("%s: %s", name, trace);
        if (phase != WHOLE && !stopped)
            fail($sformatf("%s: phase %s not reached within %0d clocks", name, phase.name(), edges));
        if (expected_trace != "-" && trace != expected_trace)
            fail($sformatf("%s: outputs moved as \"%s\", expected \"%s\"", name, trace, expected_trace));
        if (model && phase == WHOLE) begin
            if (pg_rose == 0)
                fail($sformatf("%s: no power good within %0d clocks", name, edges));
            else if (expected[0] !== 1'b1)
                fail($sformatf("%s: power good lost at constant load", name));
        end

        power_down(model, phase == BIAS_WAIT || phase == QUALIFYING, name);
    endtask

    // SUPPLY RAMP IN POWER-DOWN
    task automatic supply_ramp(input int steps);
        bit         reported [0:4];
        logic [2:0] levels;
        for (int index = 0; index <= 4; index++)
            reported[index] = 1'b0;
        for (int step = 0; step <= steps; step++) begin
            vdd = supply * step / steps;
            #10ns;
            levels = outputs(1);
            for (int index = 2; index >= 0; index--)
                if (levels[index] !== 1'b0 && !reported[index]) begin
                    reported[index] = 1'b1;
                    fail($sformatf("supply ramp: %s is %b at VDD %.3f V", output_name(index), levels[index], vdd));
                end
            if (!(vout < VOUT_OFF) && !reported[4]) begin
                reported[4] = 1'b1;
                fail($sformatf("supply ramp: VOUT is %g V at VDD %.3f V", vout, vdd));
            end
        end
    endtask

    // TRIM_IN UNDER POWER-DOWN
    // PD is held with the clock running while trim_in takes a new code every quarter period, so that
    // some codes change at a clock edge.
    task automatic trim_under_pd(input bit model, input int clocks, input string name);
        bit reported;
        reported = 1'b0;
        clock_on = 1'b1;
        @(posedge clk);
        for (int step = 0; step < 4 * clocks; step++) begin
            set_trim_input(model, 5'((13 * step + 7) % 32));
            #(PERIOD / 4);
            if (trim_code(model) !== TRIM_RESET && !reported) begin
                reported = 1'b1;
                fail($sformatf("%s: trim is %0d with PD high and trim_in at %0d, expected %0d",
                               name, trim_code(model), trim_input(model), TRIM_RESET));
            end
        end
        set_trim_input(model, TRIM_RESET);
    endtask

    // REGULATING
    // PD released with trim_in held, then clocks until power good, with pg_raw high on the lone sequencer.
    task automatic regulate(input bit model, input string name);
        int clocks;
        settle(model, model ? SETTLE : 4, name);
        @(posedge clk);
        #(PERIOD / 4);
        if (model) begin
            pd = 1'b0;
        end else begin
            lone_pg_raw = 1'b1;
            lone_pd     = 1'b0;
        end

        clocks = 0;
        while (outputs(model) !== 3'b111 && clocks < MAX_EDGES) begin
            @(posedge clk);
            #(PERIOD / 4);
            clocks++;
        end
        if (outputs(model) !== 3'b111)
            fail($sformatf("%s: no power good within %0d clocks", name, MAX_EDGES));
        if (trim_code(model) !== trim_input(model))
            fail($sformatf("%s: trim is %0d at power good, expected %0d", name, trim_code(model),
                           trim_input(model)));
        walk_target = trim_input(model);
        walk_age    = 0;
    endtask

    // TRIM WALK
    // trim_in moves a quarter period after an edge, and the sequencer sees it TRIM_SYNC clocks later.
    // TRIM then steps by one toward it every WALK clocks, counted from its last step or from the
    // last clock at which it sat on the target. walk_target and walk_age carry over from one call to
    // the next, so a call can turn a walk that is under way.
    // With pulse_every above 0, trim_in holds pulse_code for one clock in every pulse_every, as a
    // register whose bits are caught on both sides of a change. Such a code must never be taken.
    task automatic walk(input bit model, input string name, input logic [4:0] code, input int clocks,
                        input logic [4:0] pulse_code = 5'd0, input int pulse_every = 0);
        logic [4:0] last_trim, trim_now, expected, seen;
        bit         reported [0:1];
        string      why, trace;

        reported[0] = 1'b0;
        reported[1] = 1'b0;
        last_trim = trim_code(model);
        trace     = $sformatf("%0d", last_trim);
        set_trim_input(model, code);

        for (int k = 1; k <= clocks; k++) begin
            @(posedge clk);
            #(PERIOD / 4);
            seen  = k > TRIM_SYNC ? code : walk_target;
            trim_now = trim_code(model);

            // expected code after this clock
            if (seen == last_trim) begin
                expected = last_trim;
                walk_age = 0;
            end else if (walk_age == WALK - 1) begin
                expected = seen > last_trim ? last_trim + 5'd1 : last_trim - 5'd1;
                walk_age = 0;
            end else begin
                expected = last_trim;
                walk_age++;
            end

            if (trim_now !== expected && !reported[0]) begin
                reported[0] = 1'b1;
                if ($isunknown(trim_now))
                    why = "unknown";
                else if (trim_now == last_trim)
                    why = "no step";
                else if (int'(trim_now) > int'(last_trim) + 1 || int'(last_trim) > int'(trim_now) + 1)
                    why = "more than one code";
                else if (seen == last_trim)
                    why = "moved off the target";
                else if ((trim_now > last_trim) != (seen > last_trim))
                    why = "stepped away from the target";
                else
                    why = $sformatf("stepped %0d clocks after the last step or rest", walk_age);
                fail($sformatf("%s: trim is %0d after clock %0d, was %0d, expected %0d with target %0d: %s",
                               name, trim_now, k, last_trim, expected, seen, why));
            end
            if (outputs(model) !== 3'b111 && !reported[1]) begin
                reported[1] = 1'b1;
                fail($sformatf("%s: sequencer outputs are %b after clock %0d, expected 111",
                               name, outputs(model), k));
            end
            if (trim_now !== last_trim)
                trace = {trace, $sformatf(" %0d@%0d", trim_now, k)};
            last_trim = trim_now;

            set_trim_input(model, pulse_every > 0 && k % pulse_every == 0 ? pulse_code : code);
        end
        set_trim_input(model, code);
        walk_target = code;
        $display("%s: %s", name, trace);
    endtask

    // CASES
    initial begin
        $timeformat(-9, 1, " ns", 1);
        if (!$value$plusargs("bench_vdd=%f", supply))
            $fatal(1, "missing +bench_vdd");
        if (!$value$plusargs("bench_vref=%f", vref))
            $fatal(1, "missing +bench_vref");

        supply_ramp(2000);
        vdd = supply;

        // lone sequencer, pg_raw from the bench
        clear_plan; add_plan(1, 60);
        settle(0, 4, "pg_raw high throughout");
        wake("pg_raw high throughout", 0, 60, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26");

        clear_plan; add_plan(1, 60);
        settle(0, 4, "PD released with the clock low");
        wake("PD released with the clock low", 0, 40, AFTER_FALL, WHOLE,
             "bias_en+2 ss_release+10 pg+26");

        clear_plan; add_plan(1, 60);
        settle(0, 4, "PD released 1 ns before an edge");
        wake("PD released 1 ns before an edge", 0, 40, BEFORE_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26");

        clear_plan; add_plan(1, 23); add_plan(0, 40);
        settle(0, 4, "pg_raw high for 23 clocks from release");
        wake("pg_raw high for 23 clocks from release", 0, 50, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10");

        clear_plan; add_plan(1, 24); add_plan(0, 40);
        settle(0, 4, "pg_raw high for 24 clocks from release");
        wake("pg_raw high for 24 clocks from release", 0, 50, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26 pg-34");

        clear_plan; add_plan(0, 20); add_plan(1, 15); add_plan(0, 40);
        settle(0, 4, "qualify 15 clocks");
        wake("qualify 15 clocks", 0, 70, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10");

        clear_plan; add_plan(0, 20); add_plan(1, 16); add_plan(0, 7); add_plan(1, 40);
        settle(0, 4, "qualify 16 clocks, drop 7");
        wake("qualify 16 clocks, drop 7", 0, 80, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+38");

        clear_plan; add_plan(0, 12); add_plan(1, 15); add_plan(0, 1); add_plan(1, 40);
        settle(0, 4, "qualify 15, one low clock, 16");
        wake("qualify 15, one low clock, 16", 0, 70, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+46");

        clear_plan; add_plan(1, 50); add_plan(0, 7); add_plan(1, 40);
        settle(0, 4, "drop 7 clocks");
        wake("drop 7 clocks", 0, 80, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26");

        clear_plan; add_plan(1, 50); add_plan(0, 8); add_plan(1, 15); add_plan(0, 1); add_plan(1, 40);
        settle(0, 4, "drop 8 clocks, requalify 15 then 16");
        wake("drop 8 clocks, requalify 15 then 16", 0, 110, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26 pg-60 pg+92");

        clear_plan; add_plan(1, 40); add_plan(0, 1); add_plan(1, 5); add_plan(0, 7); add_plan(1, 1);
        add_plan(0, 7); add_plan(1, 40);
        settle(0, 4, "drops of 1, 7 and 7 clocks");
        wake("drops of 1, 7 and 7 clocks", 0, 90, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26");

        clear_plan; add_plan(1, 40); add_plan(0, 30); add_plan(1, 40);
        settle(0, 4, "drop 30 clocks");
        wake("drop 30 clocks", 0, 100, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26 pg-50 pg+88");

        // lone sequencer, PD in each phase
        clear_plan; add_plan(0, 14); add_plan(1, 100);
        settle(0, 4, "lone, PD in the synchroniser");
        wake("lone, PD in the synchroniser", 0, 60, AFTER_RISE, SYNCHRONISER, "");
        settle(0, 4, "lone, PD in the bias wait");
        wake("lone, PD in the bias wait", 0, 60, AFTER_RISE, BIAS_WAIT, "bias_en+2");
        settle(0, 4, "lone, PD in the ramp");
        wake("lone, PD in the ramp", 0, 60, AFTER_RISE, RAMP, "bias_en+2 ss_release+10");
        settle(0, 4, "lone, PD in qualification");
        wake("lone, PD in qualification", 0, 60, AFTER_RISE, QUALIFYING, "bias_en+2 ss_release+10");
        settle(0, 4, "lone, PD in power good");
        wake("lone, PD in power good", 0, 60, AFTER_RISE, GOOD, "bias_en+2 ss_release+10 pg+32");

        // lone sequencer, trim code at wake-up and under PD
        for (int code = 0; code <= 31; code += 31) begin
            lone_trim_in = 5'(code);
            clear_plan; add_plan(1, 60);
            settle(0, 4, $sformatf("lone, trim_in at %0d", code));
            wake($sformatf("lone, trim_in at %0d", code), 0, 40, AFTER_RISE, WHOLE,
                 "bias_en+2 ss_release+10 pg+26");
        end
        trim_under_pd(0, 20, "lone, trim_in moving under PD");

        // lone sequencer, trim walks while regulating
        lone_trim_in = TRIM_RESET;
        regulate(0, "lone, walks");
        walk(0, "lone, walk from 16 to 21", 5'd21, TRIM_SYNC + 7 * WALK);
        walk(0, "lone, walk from 21 to 3", 5'd3, TRIM_SYNC + 20 * WALK);
        walk(0, "lone, walk from 3 to 31 through one-clock codes", 5'd31, TRIM_SYNC + 30 * WALK, 5'd0, 9);
        walk(0, "lone, walk from 31 toward 10", 5'd10, TRIM_SYNC + 3 * WALK + 2);
        walk(0, "lone, walk turned at 28 toward 30", 5'd30, TRIM_SYNC + 4 * WALK);
        walk(0, "lone, walk from 30 toward 26", 5'd26, TRIM_SYNC + WALK + 3);
        walk(0, "lone, walk turned at 29 back onto it", 5'd29, TRIM_SYNC + 3 * WALK);
        walk(0, "lone, walk from 29 to 2 through one-clock codes", 5'd2, TRIM_SYNC + 29 * WALK, 5'd31, 9);
        power_down(0, 1'b0, "lone, walks");

        // lone sequencer, PD during a walk, then a wake-up that loads the code in one step
        lone_trim_in = TRIM_RESET;
        regulate(0, "lone, PD during a walk");
        walk(0, "lone, PD during a walk", 5'd31, TRIM_SYNC + 2 * WALK + 3);
        if (lone_trim !== TRIM_RESET + 5'd2)
            fail($sformatf("lone, PD during a walk: trim is %0d before PD, expected %0d", lone_trim,
                           TRIM_RESET + 5'd2));
        power_down(0, 1'b0, "lone, PD during a walk");
        clear_plan; add_plan(1, 60);
        settle(0, 4, "lone, wake-up after PD during a walk");
        wake("lone, wake-up after PD during a walk", 0, 40, AFTER_RISE, WHOLE,
             "bias_en+2 ss_release+10 pg+26");
        lone_trim_in = TRIM_RESET;

        // model, with its own pg_raw
        settle(1, SETTLE, "model wake-up");
        wake("model wake-up", 1, 100, AFTER_RISE, WHOLE, "-");
        settle(1, SETTLE, "model, PD in the synchroniser");
        wake("model, PD in the synchroniser", 1, 100, AFTER_FALL, SYNCHRONISER, "-");
        settle(1, SETTLE, "model, PD in the bias wait");
        wake("model, PD in the bias wait", 1, 100, AFTER_RISE, BIAS_WAIT, "-");
        settle(1, SETTLE, "model, PD in the ramp");
        wake("model, PD in the ramp", 1, 100, AFTER_FALL, RAMP, "-");
        settle(1, SETTLE, "model, PD in qualification");
        wake("model, PD in qualification", 1, 100, AFTER_RISE, QUALIFYING, "-");
        settle(1, SETTLE, "model, PD in power good");
        wake("model, PD in power good", 1, 100, AFTER_FALL, GOOD, "-");
        settle(1, SETTLE, "model wake-up after power-down");
        wake("model wake-up after power-down", 1, 100, BEFORE_RISE, WHOLE, "-");

        // model, trim code at wake-up, under PD, in a walk and with PD during a walk
        for (int code = 0; code <= 31; code += 31) begin
            model_trim_in = 5'(code);
            settle(1, SETTLE, $sformatf("model, trim_in at %0d", code));
            wake($sformatf("model, trim_in at %0d", code), 1, 100, AFTER_RISE, WHOLE, "-");
        end
        trim_under_pd(1, 20, "model, trim_in moving under PD");
        model_trim_in = 5'd12;
        regulate(1, "model, walk");
        walk(1, "model, walk from 12 to 15", 5'd15, TRIM_SYNC + 5 * WALK);
        walk(1, "model, PD during a walk from 15 to 0", 5'd0, TRIM_SYNC + 3 * WALK + 5);
        power_down(1, 1'b0, "model, PD during a walk from 15 to 0");
        model_trim_in = TRIM_RESET;

        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case must not pass.
    initial begin
        #5ms;
        $fatal(1, "the bench did not finish within 5 ms of simulated time");
    end

endmodule
