// ----------------------------------------------------------------------------
// testmode_cosim.sv   Sequencer and step checker for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps each vector onto its node list most significant bit first.
module testmode_cosim (
    input  logic [5:0]  from_spice,
    output logic [17:0] to_spice
);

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
    logic [4:0] steps_passed;

    assign {clk, rst_n, start, ctrl_in, flag_max, flag_min} = from_spice;

    assign to_spice = {ctrl, test, tile_force, done, pass, steps_passed};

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

    testmode_checker step_checker (
        .clk          (clk),
        .rst_n        (rst_n),
        .ctrl         (ctrl),
        .test         (test),
        .tile_force   (tile_force),
        .flag_max     (flag_max),
        .flag_min     (flag_min),
        .steps_passed (steps_passed)
    );

endmodule
