// ----------------------------------------------------------------------------
// logic_reset.sv   Unknown sequencer outputs around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

    localparam real CLOCK_NS = 10.0;

    // ------------------------------------------------------------------------
    // Two sequencers
    // ------------------------------------------------------------------------

    // The first sees known inputs throughout. The second sees x on every
    // input but rst_n while reset is held, and known inputs from 10 ns before
    // reset is released.
    logic       clk;
    logic       known_rst_n;
    logic       known_start;
    logic       known_ctrl_in;
    logic       known_ctrl;
    logic       known_test;
    logic [8:0] known_force;
    logic       known_done;
    logic       known_pass;

    logic       floating_clk;
    logic       floating_rst_n;
    logic       floating_start;
    logic       floating_ctrl_in;
    logic       floating_flag;
    logic       floating_ctrl;
    logic       floating_test;
    logic [8:0] floating_force;
    logic       floating_done;
    logic       floating_pass;

    int         unknowns;

    test_sequencer known (
        .clk        (clk),
        .rst_n      (known_rst_n),
        .start      (known_start),
        .ctrl_in    (known_ctrl_in),
        .flag_max   (1'b0),
        .flag_min   (1'b0),
        .ctrl       (known_ctrl),
        .test       (known_test),
        .tile_force (known_force),
        .done       (known_done),
        .pass       (known_pass)
    );

    test_sequencer floating (
        .clk        (floating_clk),
        .rst_n      (floating_rst_n),
        .start      (floating_start),
        .ctrl_in    (floating_ctrl_in),
        .flag_max   (floating_flag),
        .flag_min   (floating_flag),
        .ctrl       (floating_ctrl),
        .test       (floating_test),
        .tile_force (floating_force),
        .done       (floating_done),
        .pass       (floating_pass)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Count of unknown output bits
    // ------------------------------------------------------------------------

    task automatic count(input string point, input string name, input logic [8:0] value,
                         input int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN %s: %s bit %0d is %b at %0.1f ns", point, name, i, value[i],
                         $realtime);
            end
    endtask

    // With ctrl_in at x in normal mode, ctrl follows it through the output
    // mux, so that case leaves ctrl out. Every other output comes from a
    // register that reset holds.
    task automatic count_known(input string point);
        count({"known ", point}, "ctrl",       9'(known_ctrl),  1);
        count({"known ", point}, "test",       9'(known_test),  1);
        count({"known ", point}, "tile_force", known_force,     9);
        count({"known ", point}, "done",       9'(known_done),  1);
        count({"known ", point}, "pass",       9'(known_pass),  1);
    endtask

    task automatic count_floating(input string point, input bit with_ctrl);
        if (with_ctrl)
            count({"floating ", point}, "ctrl", 9'(floating_ctrl), 1);
        count({"floating ", point}, "test",       9'(floating_test), 1);
        count({"floating ", point}, "tile_force", floating_force,    9);
        count({"floating ", point}, "done",       9'(floating_done), 1);
        count({"floating ", point}, "pass",       9'(floating_pass), 1);
    endtask

    // ------------------------------------------------------------------------
    // Known inputs
    // ------------------------------------------------------------------------

    initial begin
        unknowns      = 0;
        known_rst_n   = 1'b0;
        known_start   = 1'b0;
        known_ctrl_in = 1'b0;

        // reset held
        #12.0;
        count_known("in reset");
        #21.0;
        known_rst_n = 1'b1;

        // released, idle
        #27.0;
        count_known("after release");

        // reset again in the middle of a test
        known_start = 1'b1;
        #10.0;
        known_start = 1'b0;
        #53.0;
        if (known_test !== 1'b1)
            $display("logic_reset: test %b before the second reset", known_test);
        known_rst_n = 1'b0;
        #1.0;
        count_known("in reset during a test");
        #21.0;
        known_rst_n = 1'b1;
        #27.0;
        count_known("after the second release");
    end

    // ------------------------------------------------------------------------
    // Inputs at x during reset
    // ------------------------------------------------------------------------

    initial begin
        floating_rst_n   = 1'b0;
        floating_clk     = 1'bx;
        floating_start   = 1'bx;
        floating_ctrl_in = 1'bx;
        floating_flag    = 1'bx;

        #12.0;
        count_floating("in reset with x inputs", 1'b0);

        // known inputs, still in reset
        #11.0;
        floating_start   = 1'b0;
        floating_ctrl_in = 1'b0;
        floating_flag    = 1'b0;
        floating_clk     = 1'b0;
        fork
            forever #(CLOCK_NS / 2.0) floating_clk = ~floating_clk;
        join_none
        #4.0;
        count_floating("in reset with known inputs", 1'b1);

        #6.0;
        floating_rst_n = 1'b1;
        #27.0;
        count_floating("after release", 1'b1);
    end

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    initial begin
        #200.0;
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
