// ----------------------------------------------------------------------------
// logic_bench.sv   Self-checking sequencer testbench around the tile model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real        CLOCK_NS      = 10.0;
    localparam real        TEST_LIMIT_NS = 2000.0;
    localparam int         STEPS         = 18;
    localparam int         RECORD_LIMIT  = 400;
    localparam int         WRONG_STEP    = 13;      // min 4, flag_min held high
    localparam logic [8:0] CENTRE        = 9'h001;
    localparam logic [8:0] NEIGHBOURS    = 9'h1fe;

    typedef enum {NO_WINDOW, BEFORE_TEST, AFTER_TEST} window_t;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       ctrl_in;
    logic       flag_max;
    logic       flag_min;
    logic       ctrl;
    logic       test;
    logic [8:0] tile_force;
    logic       done;
    logic       pass;

    // Centre at the bottom of the range and one neighbour at the top, so a
    // pixel race leaking into test mode would beat the forced arrivals.
    real        pixel0 = 0.700;
    real        pixel1 = 1.200;
    real        pixel2 = 0.950;
    real        pixel3 = 0.800;
    real        pixel4 = 1.100;
    real        pixel5 = 0.750;
    real        pixel6 = 1.050;
    real        pixel7 = 0.900;
    real        pixel8 = 1.000;

    int         failures;

    // ------------------------------------------------------------------------
    // Sequencer and tile model
    // ------------------------------------------------------------------------

    test_sequencer sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .ctrl_in    (ctrl_in),
        .flag_max   (flag_max),
        .flag_min   (flag_min),
        .ctrl       (ctrl),
        .test       (test),
        .tile_force (tile_force),
        .done       (done),
        .pass       (pass)
    );

    monarc_model tile (
        .pixel0     (pixel0),
        .pixel1     (pixel1),
        .pixel2     (pixel2),
        .pixel3     (pixel3),
        .pixel4     (pixel4),
        .pixel5     (pixel5),
        .pixel6     (pixel6),
        .pixel7     (pixel7),
        .pixel8     (pixel8),
        .ctrl       (ctrl),
        .test       (test),
        .tile_force (tile_force),
        .flag_max   (flag_max),
        .flag_min   (flag_min)
    );

    // ------------------------------------------------------------------------
    // Step table
    // ------------------------------------------------------------------------

    // Steps 0 to 8 are max 0 to max 8, steps 9 to 17 min 0 to min 8.
    function automatic string step_name(input int step);
        if (step < 9)
            return $sformatf("max %0d", step);
        return $sformatf("min %0d", step - 9);
    endfunction

    function automatic int phase_count(input int step);
        return (step == 0 || step == 9) ? 2 : 3;
    endfunction

    // the tiles forced in one phase (0 A, 1 B, 2 C), before accumulation
    function automatic logic [8:0] phase_mask(input int step, input int phase);
        logic [8:0] single;
        logic [8:0] mask;
        int         neighbour;

        neighbour = step % 9;
        single    = 9'(1) << neighbour;
        mask      = '0;
        if (step == 0)
            mask = (phase == 0) ? CENTRE : (phase == 1) ? NEIGHBOURS : '0;
        else if (step < 9)
            mask = (phase == 0) ? single : (phase == 1) ? CENTRE : NEIGHBOURS & ~single;
        else if (step == 9)
            mask = (phase == 0) ? NEIGHBOURS : (phase == 1) ? CENTRE : '0;
        else
            mask = (phase == 0) ? NEIGHBOURS & ~single : (phase == 1) ? CENTRE : single;
        return mask;
    endfunction

    // {flag_max, flag_min}
    function automatic logic [1:0] expected_flags(input int step);
        if (step == 0)
            return 2'b10;
        if (step == 9)
            return 2'b01;
        return 2'b00;
    endfunction

    // ------------------------------------------------------------------------
    // Clock, array ctrl and reset
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // The array's ctrl runs at 25 MHz throughout, off the clock edges, and
    // must reach the tile only while no test runs.
    initial begin
        ctrl_in = 1'b0;
        #3.0;
        forever #20.0 ctrl_in = ~ctrl_in;
    end

    // ------------------------------------------------------------------------
    // Failure log
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        $display("FAILED %s", message);
    endtask

    // ------------------------------------------------------------------------
    // Normal-mode pass-through
    // ------------------------------------------------------------------------

    window_t window;
    int      through_checked [BEFORE_TEST:AFTER_TEST];
    int      through_wrong   [BEFORE_TEST:AFTER_TEST];

    always @(ctrl_in) begin
        #0.001;
        if (window != NO_WINDOW) begin
            through_checked[window]++;
            if (ctrl !== ctrl_in || test !== 1'b0 || tile_force !== '0) begin
                through_wrong[window]++;
                $display("FAILED normal mode at %0.3f ns: ctrl_in %b, ctrl %b, test %b, tile_force %b",
                         $realtime, ctrl_in, ctrl, test, tile_force);
            end
        end
    end

    task automatic judge_window(input window_t which, input string name);
        if (through_checked[which] < 4)
            fail($sformatf("normal mode %s the test: only %0d ctrl_in edges seen", name,
                           through_checked[which]));
        else if (through_wrong[which] > 0)
            fail($sformatf("normal mode %s the test: ctrl_in not passed through at %0d of %0d edges",
                           name, through_wrong[which], through_checked[which]));
    endtask

    // ------------------------------------------------------------------------
    // Recorder
    // ------------------------------------------------------------------------

    // Each record holds the outputs as they stood just before a rising clock
    // edge, which is what the sequencer itself samples at that edge.
    bit         recording;
    int         recorded;
    logic       record_ctrl  [0:RECORD_LIMIT-1];
    logic       record_test  [0:RECORD_LIMIT-1];
    logic [8:0] record_force [0:RECORD_LIMIT-1];
    logic [1:0] record_flags [0:RECORD_LIMIT-1];
    logic       record_done  [0:RECORD_LIMIT-1];
    logic       record_pass  [0:RECORD_LIMIT-1];
    real        edge_ns;
    real        start_ns;
    real        done_ns;
    int         ctrl_off_edge;

    always @(posedge clk) begin
        edge_ns = $realtime;
        if (recording && recorded < RECORD_LIMIT) begin
            record_ctrl[recorded]  = ctrl;
            record_test[recorded]  = test;
            record_force[recorded] = tile_force;
            record_flags[recorded] = {flag_max, flag_min};
            record_done[recorded]  = done;
            record_pass[recorded]  = pass;
            recorded++;
        end
    end

    // in test mode ctrl comes from a register and moves only at clock edges
    always @(ctrl)
        if (recording && test === 1'b1 && $realtime != edge_ns)
            ctrl_off_edge++;

    always @(posedge done)
        if (recording)
            done_ns = $realtime;

    // ------------------------------------------------------------------------
    // Judging a run
    // ------------------------------------------------------------------------

    task automatic judge_step(input int run, input int step, input int wrong_step,
                              input int precharge, input bit forced_in_precharge,
                              input int first, input int stop, inout int checked);
        string      name;
        logic [8:0] cumulative;
        logic [1:0] flags;
        logic [1:0] wanted;
        int         forced_at;
        int         sample;
        int         phases;
        bit         ok;

        name   = $sformatf("run %0d step %s", run, step_name(step));
        phases = phase_count(step);
        wanted = expected_flags(step);
        if (step == wrong_step)
            wanted = wanted ^ 2'b01;
        ok = 1'b1;

        // precharge
        if (precharge < 2) begin
            $display("FAILED %s: precharge of %0d clocks", name, precharge);
            ok = 1'b0;
        end
        if (forced_in_precharge) begin
            $display("FAILED %s: force during precharge", name);
            ok = 1'b0;
        end
        if (record_force[first] !== '0) begin
            $display("FAILED %s: force %b together with ctrl", name, record_force[first]);
            ok = 1'b0;
        end

        // phases one clock apart, forces accumulating
        forced_at = -1;
        for (int index = stop - 1; index >= first; index--)
            if (record_force[index] !== '0)
                forced_at = index;
        cumulative = '0;
        for (int phase = 0; phase < phases; phase++) begin
            cumulative = cumulative | phase_mask(step, phase);
            if (forced_at < 0 || forced_at + phase >= stop) begin
                $display("FAILED %s: phase %s missing", name, phase == 0 ? "A" : phase == 1 ? "B" : "C");
                ok = 1'b0;
            end else if (record_force[forced_at + phase] !== cumulative) begin
                $display("FAILED %s: phase %s force %b, expected %b", name,
                         phase == 0 ? "A" : phase == 1 ? "B" : "C",
                         record_force[forced_at + phase], cumulative);
                ok = 1'b0;
            end
        end
        if (forced_at >= 0)
            for (int index = forced_at + phases; index < stop; index++)
                if (record_force[index] !== cumulative) begin
                    $display("FAILED %s: force %b after the last phase", name,
                             record_force[index]);
                    ok = 1'b0;
                end

        // flags two clocks after the last phase
        sample = forced_at + phases;
        if (forced_at < 0) begin
            $display("FAILED %s: no sample point", name);
            ok = 1'b0;
        end else if (sample >= stop) begin
            $display("FAILED %s: ctrl fell before the sample point", name);
            ok = 1'b0;
        end else begin
            flags = record_flags[sample];
            if (flags !== wanted) begin
                $display("FAILED %s: flags %b, expected %b", name, flags, wanted);
                ok = 1'b0;
            end
        end

        checked++;
        if (!ok)
            failures++;
    endtask

    task automatic judge_run(input int run, input int wrong_step, input logic expected_pass);
        int evaluations;
        int checked;
        int precharge;
        bit forced_in_precharge;
        bit in_test;
        int index;
        int stop;
        int first_start;
        int last_stop;
        int done_index;

        evaluations         = 0;
        checked             = 0;
        precharge           = 0;
        forced_in_precharge = 1'b0;
        in_test             = 1'b0;
        first_start         = -1;
        last_stop           = -1;

        // steps, each a precharge and an evaluation in test mode
        index = 0;
        while (index < recorded) begin
            if (record_test[index] === 1'b1 && record_ctrl[index] === 1'b1) begin
                stop = index;
                while (stop < recorded && record_test[stop] === 1'b1 && record_ctrl[stop] === 1'b1)
                    stop++;
                if (evaluations < STEPS)
                    judge_step(run, evaluations, wrong_step, precharge, forced_in_precharge,
                               index, stop, checked);
                else
                    fail($sformatf("run %0d: evaluation %0d beyond the last step", run,
                                   evaluations + 1));
                if (first_start < 0)
                    first_start = index;
                last_stop           = stop;
                evaluations++;
                precharge           = 0;
                forced_in_precharge = 1'b0;
                index               = stop;
            end else begin
                if (record_test[index] === 1'b1) begin
                    precharge++;
                    if (record_force[index] !== '0)
                        forced_in_precharge = 1'b1;
                end else begin
                    precharge           = 0;
                    forced_in_precharge = 1'b0;
                end
                index++;
            end
        end

        for (int step = checked; step < STEPS; step++)
            fail($sformatf("run %0d step %s: never checked", run, step_name(step)));

        // done and pass
        done_index = -1;
        for (index = recorded - 1; index > 0; index--)
            if (record_done[index] === 1'b1 && record_done[index - 1] === 1'b0)
                done_index = index;
        if (done_index < 0)
            fail($sformatf("run %0d: done never rose", run));
        else begin
            if (done_index < last_stop || evaluations != STEPS)
                fail($sformatf("run %0d: done rose after %0d steps", run, evaluations));
            if (record_pass[done_index] !== expected_pass)
                fail($sformatf("run %0d: pass %b at done, expected %b", run,
                               record_pass[done_index], expected_pass));
            if (record_test[done_index] !== 1'b0)
                fail($sformatf("run %0d: test %b at done", run, record_test[done_index]));
            if (done_ns - start_ns > TEST_LIMIT_NS)
                fail($sformatf("run %0d: test took %0.1f ns", run, done_ns - start_ns));
        end
        if (first_start >= 0)
            for (index = first_start; index < last_stop; index++)
                if (record_done[index] !== 1'b0) begin
                    fail($sformatf("run %0d: done %b during the steps", run, record_done[index]));
                    index = last_stop;
                end
        if (ctrl_off_edge > 0)
            fail($sformatf("run %0d: ctrl moved between clock edges %0d times in test mode",
                           run, ctrl_off_edge));

        $display("logic_bench: run %0d checked %0d of %0d steps, done after %0.1f ns, pass %b",
                 run, checked, STEPS, done_ns - start_ns, pass);
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------

    // Start is held for one clock between edges. The run is recorded until
    // two clocks after done rises, or up to the record limit.
    task automatic run_sequence(input int run, input int wrong_step,
                                input logic expected_pass);
        recorded      = 0;
        ctrl_off_edge = 0;
        done_ns       = 1.0e9;
        recording     = 1'b1;

        @(negedge clk);
        start    = 1'b1;
        start_ns = $realtime;
        @(negedge clk);
        start = 1'b0;

        for (int cycle = 0; cycle < RECORD_LIMIT - 4 && !(done === 1'b1 && test === 1'b0);
             cycle++)
            @(posedge clk);
        repeat (2) @(posedge clk);
        #1.0;
        recording = 1'b0;

        judge_run(run, wrong_step, expected_pass);
    endtask

    // flag_min held high through the wrong step of the second run
    int  wrong_run_evaluation;
    bit  wrong_run;

    always @(ctrl) begin
        if (wrong_run && test === 1'b1 && ctrl === 1'b1) begin
            if (wrong_run_evaluation == WRONG_STEP)
                force tile.flag_min = 1'b1;
            wrong_run_evaluation++;
        end else if (wrong_run && ctrl !== 1'b1) begin
            release tile.flag_min;
        end
    end

    initial begin
        failures             = 0;
        window               = NO_WINDOW;
        through_checked      = '{0, 0};
        through_wrong        = '{0, 0};
        recording            = 1'b0;
        wrong_run            = 1'b0;
        wrong_run_evaluation = 0;
        rst_n                = 1'b0;
        start                = 1'b0;

        #23.0;
        rst_n = 1'b1;

        // normal mode before the test
        window = BEFORE_TEST;
        #200.0;
        window = NO_WINDOW;

        // clean tile
        run_sequence(1, -1, 1'b1);

        // normal mode after the test
        window = AFTER_TEST;
        #200.0;
        window = NO_WINDOW;

        // one flag wrong at one step
        wrong_run = 1'b1;
        run_sequence(2, WRONG_STEP, 1'b0);
        wrong_run = 1'b0;

        judge_window(BEFORE_TEST, "before");
        judge_window(AFTER_TEST, "after");

        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench must not hang its caller
    initial begin
        #20000.0;
        $fatal(1, "logic_bench: no result after 20 us");
    end

endmodule
