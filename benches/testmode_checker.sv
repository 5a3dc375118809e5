// ----------------------------------------------------------------------------
// testmode_checker.sv   Bench-side count of test-mode steps passed
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module testmode_checker (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ctrl,
    input  logic       test,
    input  logic [8:0] tile_force,
    input  logic       flag_max,
    input  logic       flag_min,
    output logic [4:0] steps_passed
);

    localparam logic [8:0] CENTRE     = 9'h001;
    localparam logic [8:0] NEIGHBOURS = 9'h1fe;
    localparam logic [8:0] ALL        = 9'h1ff;

    logic [17:0] passed;
    logic        ctrl_before;
    int          precharge_cycles;
    int          step_precharge;
    int          phase_count;
    logic [8:0]  phase [0:2];
    logic        phases_regular;
    logic        forced_in_precharge;
    logic [8:0]  force_before;
    int          since_change;
    logic [1:0]  sampled;
    logic        sampled_valid;

    // ------------------------------------------------------------------------
    // Step table
    // ------------------------------------------------------------------------

    // Index of the step that the observed phases form, or -1. Max steps are
    // 0 to 8 and min steps 9 to 17, each by the neighbour it names.
    function automatic int step_of(int count, logic [8:0] a, logic [8:0] b,
                                   logic [8:0] c);
        logic [8:0] single;
        int         step;

        // Icarus crashes on a return from inside this loop
        step = -1;
        if (count == 2 && a === CENTRE && b === ALL)
            step = 0;
        if (count == 2 && a === NEIGHBOURS && b === ALL)
            step = 9;
        for (int j = 1; j <= 8; j++) begin
            single = 9'(1) << j;
            if (count == 3 && a === single && b === (single | CENTRE) && c === ALL)
                step = j;
            if (count == 3 && a === (NEIGHBOURS & ~single) && b === (ALL & ~single)
                && c === ALL)
                step = 9 + j;
        end
        return step;
    endfunction

    function automatic logic [1:0] expected_flags(int step);
        if (step == 0)
            return 2'b10;
        if (step == 9)
            return 2'b01;
        return 2'b00;
    endfunction

    function automatic string step_name(int step);
        if (step < 0)
            return "unknown";
        if (step < 9)
            return $sformatf("max %0d", step);
        return $sformatf("min %0d", step - 9);
    endfunction

    // ------------------------------------------------------------------------
    // Observation
    // ------------------------------------------------------------------------

    initial $timeformat(-9, 1, " ns", 1);

    // Signals are read as they stood before this edge, so a force set at one
    // edge has held for two cycles at the second edge after it. That edge is
    // the sample time.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            passed              <= '0;
            ctrl_before         <= 1'b0;
            precharge_cycles    <= 0;
            step_precharge      <= 0;
            phase_count         <= 0;
            phase[0]            <= '0;
            phase[1]            <= '0;
            phase[2]            <= '0;
            phases_regular      <= 1'b1;
            forced_in_precharge <= 1'b0;
            force_before        <= '0;
            since_change        <= 0;
            sampled             <= 2'bxx;
            sampled_valid       <= 1'b0;
        end else begin
            // a ctrl pulse passed through outside test mode is no step
            ctrl_before  <= ctrl && test;
            force_before <= tile_force;

            // step ends
            if (ctrl_before && !(ctrl && test))
                judge_step();

            if (!test || !ctrl) begin
                if (test && tile_force !== '0)
                    forced_in_precharge <= 1'b1;
                precharge_cycles <= test ? precharge_cycles + 1 : 0;
                phase_count      <= 0;
                phases_regular   <= 1'b1;
                since_change     <= 0;
                sampled_valid    <= 1'b0;
                if (!test)
                    forced_in_precharge <= 1'b0;
            end else begin
                // a force together with ctrl would fight the precharge
                if (!ctrl_before) begin
                    step_precharge   <= precharge_cycles;
                    precharge_cycles <= 0;
                    if (tile_force !== '0)
                        forced_in_precharge <= 1'b1;
                end

                if (tile_force !== force_before) begin
                    if (phase_count < 3)
                        phase[phase_count] <= tile_force;
                    if (phase_count > 0 && since_change != 1)
                        phases_regular <= 1'b0;
                    if ((tile_force & force_before) !== force_before)
                        phases_regular <= 1'b0;
                    phase_count   <= phase_count + 1;
                    since_change  <= 1;
                    sampled_valid <= 1'b0;
                end else if (phase_count > 0) begin
                    if (since_change == 1) begin
                        sampled       <= {flag_max, flag_min};
                        sampled_valid <= 1'b1;
                    end
                    since_change <= since_change + 1;
                end
            end
        end
    end

    task automatic judge_step();
        int    step;
        logic  ok;
        string flags;

        step = step_of(phase_count, phase[0], phase[1], phase[2]);
        ok   = step >= 0 && sampled_valid && phases_regular && !forced_in_precharge
               && step_precharge >= 2 && sampled === expected_flags(step)
               && !passed[step];
        if (ok)
            passed[step] <= 1'b1;
        flags = "not sampled";
        if (sampled_valid)
            flags = $sformatf("%b", sampled);
        $display("testmode step %s at %t: flags %s, expected %b, precharge %0d cycles, %s",
                 step_name(step), $time, flags,
                 step >= 0 ? expected_flags(step) : 2'bxx, step_precharge,
                 ok ? "passed" : "FAILED");
        forced_in_precharge <= 1'b0;
    endtask

    assign steps_passed = 5'($countones(passed));

endmodule
