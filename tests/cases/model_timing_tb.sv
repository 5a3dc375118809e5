// ----------------------------------------------------------------------------
// model_timing_tb.sv   Flag times of the tile model for the unit tests
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// Each case prints "case NAME FLAG_MAX FLAG_MIN", every flag as its rise time
// after ctrl rises in ns, or "never" when it stays low until ctrl falls.
module model_timing_tb;

    real        pixel [0:8];
    logic       ctrl;
    logic       test;
    logic [8:0] tile_force;
    logic       flag_max;
    logic       flag_min;
    real        released_ns;
    real        max_ns;
    real        min_ns;

    monarc_model tile (
        .pixel0     (pixel[0]),
        .pixel1     (pixel[1]),
        .pixel2     (pixel[2]),
        .pixel3     (pixel[3]),
        .pixel4     (pixel[4]),
        .pixel5     (pixel[5]),
        .pixel6     (pixel[6]),
        .pixel7     (pixel[7]),
        .pixel8     (pixel[8]),
        .ctrl       (ctrl),
        .test       (test),
        .tile_force (tile_force),
        .flag_max   (flag_max),
        .flag_min   (flag_min)
    );

    always @(posedge flag_max)
        max_ns = $realtime - released_ns;

    always @(posedge flag_min)
        min_ns = $realtime - released_ns;

    function automatic string shown(input real ns);
        if (ns < 0.0)
            return "never";
        return $sformatf("%.6f", ns);
    endfunction

    task automatic set_pixels(input real centre, input real neighbours);
        pixel[0] = centre;
        for (int k = 1; k <= 8; k++)
            pixel[k] = neighbours;
    endtask

    task automatic release_ctrl();
        #10.0;
        max_ns      = -1.0;
        min_ns      = -1.0;
        released_ns = $realtime;
        ctrl        = 1'b1;
    endtask

    task automatic finish_case(input string name);
        #(50.0 - ($realtime - released_ns));
        $display("case %s %s %s", name, shown(max_ns), shown(min_ns));
        ctrl       = 1'b0;
        test       = 1'b0;
        tile_force = '0;
    endtask

    initial begin
        ctrl       = 1'b0;
        test       = 1'b0;
        tile_force = '0;

        // centre brightest, then darkest
        set_pixels(1.2, 1.0);
        release_ctrl();
        finish_case("brightest");

        set_pixels(0.8, 1.0);
        release_ctrl();
        finish_case("darkest");

        // one neighbour, north-east, above the centre
        set_pixels(1.1, 1.0);
        pixel[2] = 1.2;
        release_ctrl();
        finish_case("neighbour_above");

        // test mode: centre forced before ctrl rises, neighbours 5 ns after it
        set_pixels(0.7, 1.2);
        test       = 1'b1;
        tile_force = 9'h001;
        release_ctrl();
        #5.0 tile_force = 9'h1ff;
        finish_case("forced_max");

        // test mode: neighbours forced 3 ns after ctrl rises, centre 8 ns after
        set_pixels(1.2, 0.7);
        test = 1'b1;
        release_ctrl();
        #3.0 tile_force = 9'h1fe;
        #5.0 tile_force = 9'h1ff;
        finish_case("forced_min");

        $finish;
    end

endmodule
