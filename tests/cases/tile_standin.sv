// ----------------------------------------------------------------------------
// tile_standin.sv   Behavioural tile for the test-mode unit tests
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each fault names a neighbour (1 to 8) whose arrival is held at the given
// value at that tree's input only. Zero leaves the tree intact.
module tile_standin #(
    parameter int OR_STUCK_NEIGHBOUR  = 0,
    parameter int OR_STUCK_VALUE      = 0,
    parameter int AND_STUCK_NEIGHBOUR = 0,
    parameter int AND_STUCK_VALUE     = 0
) (
    input  logic       ctrl,
    input  logic       test,
    input  logic [8:0] tile_force,
    output logic       flag_max,
    output logic       flag_min
);

    logic [8:0] arrival;
    logic [8:0] or_input;
    logic [8:0] and_input;
    logic       first;
    logic       last;
    logic       centre_first;
    logic       centre_last;
    logic       max_grant_centre;
    logic       max_grant_neighbour;
    logic       min_grant_centre;
    logic       min_grant_neighbour;

    // ------------------------------------------------------------------------
    // Front ends
    // ------------------------------------------------------------------------

    // A forced node discharges only while ctrl holds the precharge off. The
    // pixel path is left out because evaluate stays off while test is high.
    assign #2 arrival = {9{ctrl}} & tile_force;

    always_comb begin
        or_input  = arrival;
        and_input = arrival;
        if (OR_STUCK_NEIGHBOUR > 0)
            or_input[OR_STUCK_NEIGHBOUR] = OR_STUCK_VALUE[0];
        if (AND_STUCK_NEIGHBOUR > 0)
            and_input[AND_STUCK_NEIGHBOUR] = AND_STUCK_VALUE[0];
    end

    // ------------------------------------------------------------------------
    // Trees and replicas
    // ------------------------------------------------------------------------

    assign #0.3 first        = |or_input[8:1];
    assign #0.3 last         = &and_input[8:1];
    assign #0.2 centre_first = arrival[0];
    assign #0.4 centre_last  = arrival[0];

    // ------------------------------------------------------------------------
    // Mutexes
    // ------------------------------------------------------------------------

    mutex_standin max_mutex (
        .request_a (centre_first),
        .request_b (first),
        .grant_a   (max_grant_centre),
        .grant_b   (max_grant_neighbour)
    );

    mutex_standin min_mutex (
        .request_a (centre_last),
        .request_b (last),
        .grant_a   (min_grant_centre),
        .grant_b   (min_grant_neighbour)
    );

    assign #0.2 flag_max = max_grant_centre;
    assign #0.2 flag_min = min_grant_neighbour;

endmodule

module mutex_standin (
    input  logic request_a,
    input  logic request_b,
    output logic grant_a,
    output logic grant_b
);

    // the earlier request holds the grant until it is released
    initial begin
        grant_a = 1'b0;
        grant_b = 1'b0;
    end

    always @(request_a or request_b) begin
        if (request_a !== 1'b1)
            grant_a = 1'b0;
        if (request_b !== 1'b1)
            grant_b = 1'b0;
        if (request_a === 1'b1 && !grant_b)
            grant_a = 1'b1;
        if (request_b === 1'b1 && !grant_a)
            grant_b = 1'b1;
    end

endmodule
