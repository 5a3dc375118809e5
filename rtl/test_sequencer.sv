// ----------------------------------------------------------------------------
// test_sequencer.sv   MONARC test-mode sequencer
// ----------------------------------------------------------------------------

module test_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ctrl_in,
    input  logic       flag_max,
    input  logic       flag_min,
    output logic       ctrl,
    output logic       test,
    output logic [8:0] tile_force,
    output logic       done,
    output logic       pass
);

    // ------------------------------------------------------------------------
    // Step schedule
    // ------------------------------------------------------------------------

    localparam int unsigned STEPS       = 18;
    localparam int unsigned MAX_STEPS   = 9;
    localparam logic [8:0]  CENTRE      = 9'h001;
    localparam logic [8:0]  NEIGHBOURS  = 9'h1fe;

    // cycle within a step
    localparam logic [2:0]  CTRL_RISE   = 3'd1;
    localparam logic [2:0]  PHASE_A     = 3'd2;
    localparam logic [2:0]  PHASE_B     = 3'd3;
    localparam logic [2:0]  PHASE_C     = 3'd4;

    typedef enum logic [1:0] {IDLE, RUN, FINISH} state_t;

    state_t      state;
    logic [4:0]  step;
    logic [2:0]  cycle;
    logic        start_seen;
    logic        all_matched;
    logic        ctrl_test;

    logic [8:0]  phase_a;
    logic [8:0]  phase_b;
    logic [8:0]  phase_c;
    logic [1:0]  expected;
    logic [2:0]  sample_cycle;
    logic        minimum_step;
    logic [3:0]  neighbour;
    logic [8:0]  neighbour_mask;
    logic        last_step;
    logic        step_matched;

    // ------------------------------------------------------------------------
    // Step table
    // ------------------------------------------------------------------------

    always_comb begin
        minimum_step   = (step >= 5'(MAX_STEPS));
        neighbour      = minimum_step ? 4'(step - 5'(MAX_STEPS)) : 4'(step);
        neighbour_mask = 9'(1) << neighbour;

        if (!minimum_step && neighbour == 4'd0) begin
            phase_a  = CENTRE;
            phase_b  = NEIGHBOURS;
            phase_c  = '0;
            expected = 2'b10;
        end else if (!minimum_step) begin
            phase_a  = neighbour_mask;
            phase_b  = CENTRE;
            phase_c  = NEIGHBOURS & ~neighbour_mask;
            expected = 2'b00;
        end else if (neighbour == 4'd0) begin
            phase_a  = NEIGHBOURS;
            phase_b  = CENTRE;
            phase_c  = '0;
            expected = 2'b01;
        end else begin
            phase_a  = NEIGHBOURS & ~neighbour_mask;
            phase_b  = CENTRE;
            phase_c  = neighbour_mask;
            expected = 2'b00;
        end

        // flags are taken two clocks after the last force phase
        sample_cycle = (phase_c == '0) ? PHASE_B + 3'd2 : PHASE_C + 3'd2;
        last_step    = (step == 5'(STEPS - 1));
    end

    // An unknown flag takes the else branch, so it counts as a mismatch.
    always_comb begin
        if ({flag_max, flag_min} == expected)
            step_matched = 1'b1;
        else
            step_matched = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            step        <= '0;
            cycle       <= '0;
            start_seen  <= 1'b0;
            all_matched <= 1'b0;
            ctrl_test   <= 1'b0;
            test        <= 1'b0;
            tile_force  <= '0;
            done        <= 1'b0;
            pass        <= 1'b0;
        end else begin
            start_seen <= start;

            case (state)
                IDLE: begin
                    if (start && !start_seen) begin
                        state       <= RUN;
                        step        <= '0;
                        cycle       <= '0;
                        all_matched <= 1'b1;
                        ctrl_test   <= 1'b0;
                        test        <= 1'b1;
                        tile_force  <= '0;
                        done        <= 1'b0;
                        pass        <= 1'b0;
                    end
                end

                RUN: begin
                    cycle <= cycle + 3'd1;

                    case (cycle)
                        CTRL_RISE: ctrl_test <= 1'b1;
                        PHASE_A:   tile_force <= tile_force | phase_a;
                        PHASE_B:   tile_force <= tile_force | phase_b;
                        PHASE_C:   tile_force <= tile_force | phase_c;
                        default:   ;
                    endcase

                    // sample, then precharge for the next step
                    if (cycle == sample_cycle) begin
                        if (!step_matched)
                            all_matched <= 1'b0;
                        ctrl_test  <= 1'b0;
                        tile_force <= '0;
                        cycle      <= '0;
                        step       <= step + 5'd1;
                        if (last_step)
                            state <= FINISH;
                    end
                end

                // test falls one clock after ctrl, so evaluate cannot pulse
                FINISH: begin
                    state <= IDLE;
                    test  <= 1'b0;
                    done  <= 1'b1;
                    pass  <= all_matched;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Tile control
    // ------------------------------------------------------------------------

    assign ctrl = test ? ctrl_test : ctrl_in;

endmodule
