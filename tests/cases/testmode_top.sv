// ----------------------------------------------------------------------------
// testmode_top.sv   Sequencer and step checker around the tile stand-in
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module testmode_top #(
    parameter int OR_STUCK_NEIGHBOUR  = 0,
    parameter int OR_STUCK_VALUE      = 0,
    parameter int AND_STUCK_NEIGHBOUR = 0,
    parameter int AND_STUCK_VALUE     = 0,
    parameter int UNKNOWN_EVALUATION  = -1,  // test-mode ctrl pulse, from 0
    parameter int UNKNOWN_FLAG        = 0,   // 0 flag_max, 1 flag_min
    parameter int UNKNOWN_IS_Z        = 0,   // 0 drives x, 1 drives z
    parameter int CTRL_IN_TOGGLES     = 0,   // array ctrl_in runs at 25 MHz
    parameter int CYCLE_LIMIT         = 400
);

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        ctrl_in;
    logic        flag_max;
    logic        flag_min;
    logic        tile_max;
    logic        tile_min;
    logic        unknown;
    logic [17:0] to_spice;
    logic        ctrl;
    logic        test;
    logic [8:0]  tile_force;
    logic        done;
    logic        pass;
    logic [4:0]  steps_passed;
    int          evaluation;

    // ------------------------------------------------------------------------
    // Bench-side RTL as the bench compiles it
    // ------------------------------------------------------------------------

    testmode_cosim rtl (
        .from_spice ({clk, rst_n, start, ctrl_in, flag_max, flag_min}),
        .to_spice   (to_spice)
    );

    assign {ctrl, test, tile_force, done, pass, steps_passed} = to_spice;

    tile_standin #(
        .OR_STUCK_NEIGHBOUR  (OR_STUCK_NEIGHBOUR),
        .OR_STUCK_VALUE      (OR_STUCK_VALUE),
        .AND_STUCK_NEIGHBOUR (AND_STUCK_NEIGHBOUR),
        .AND_STUCK_VALUE     (AND_STUCK_VALUE)
    ) tile (
        .ctrl       (ctrl),
        .test       (test),
        .tile_force (tile_force),
        .flag_max   (tile_max),
        .flag_min   (tile_min)
    );

    // ------------------------------------------------------------------------
    // Unknown flag injection
    // ------------------------------------------------------------------------

    initial evaluation = -1;

    always @(posedge ctrl)
        if (test)
            evaluation = evaluation + 1;

    assign unknown  = UNKNOWN_IS_Z ? 1'bz : 1'bx;
    assign flag_max = (evaluation == UNKNOWN_EVALUATION && UNKNOWN_FLAG == 0) ? unknown
                                                                               : tile_max;
    assign flag_min = (evaluation == UNKNOWN_EVALUATION && UNKNOWN_FLAG == 1) ? unknown
                                                                               : tile_min;

    // ------------------------------------------------------------------------
    // Clocks, reset and start
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #5 clk = ~clk;

    initial ctrl_in = 1'b0;
    always #20 ctrl_in = CTRL_IN_TOGGLES ? ~ctrl_in : 1'b0;

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        #23 rst_n = 1'b1;
        #22 start = 1'b1;
        #20 start = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    initial begin
        for (int cycle = 0; cycle < CYCLE_LIMIT && done !== 1'b1; cycle++)
            @(posedge clk);
        if (done !== 1'b1)
            $fatal(1, "testmode_top: done not raised within %0d cycles", CYCLE_LIMIT);
        // leave room for one ctrl_in pulse after the test
        repeat (6) @(posedge clk);
        $display("steps_passed = %0d", steps_passed);
        $display("sequencer_pass = %b", pass);
        $finish;
    end

endmodule
