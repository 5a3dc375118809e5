// ----------------------------------------------------------------------------
// score_tb.sv   Model flags over every interior pixel of an image
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module score_tb;

    localparam real PRECHARGE_NS = 10.0;
    localparam real EVALUATE_NS  = 40.0;
    localparam real READ_NS      = 1.0;

    real        pixel0;
    real        pixel1;
    real        pixel2;
    real        pixel3;
    real        pixel4;
    real        pixel5;
    real        pixel6;
    real        pixel7;
    real        pixel8;
    logic       ctrl;
    logic       test;
    logic [8:0] tile_force;
    logic       flag_max;
    logic       flag_min;

    int         rows;
    int         columns;
    real        image [];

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
    // Pixels file
    // ------------------------------------------------------------------------

    function automatic bit is_integer(input string text);
        bit valid;

        valid = text.len() > 0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                valid = 1'b0;
        return valid;
    endfunction

    // A whole token must convert. Indexing a string character by character
    // is slow in vvp, so only the first character is checked by hand.
    task automatic to_volts(input string token, output real volts, output bit valid);
        string rest;
        byte   lead;

        lead  = token[0];
        valid = (lead >= "0" && lead <= "9") || lead == "." || lead == "-" || lead == "+";
        if (valid)
            valid = $sscanf(token, "%f%s", volts, rest) == 1;
    endtask

    // Skips spaces, tabs and a comment after a value, and tells whether its
    // line ends there.
    function automatic bit line_ended(input integer file);
        integer character;
        string  comment;

        character = $fgetc(file);
        while (character == " " || character == "\t")
            character = $fgetc(file);
        if (character == "#")
            void'($fgets(comment, file));
        if (character == "#" || character == "\n" || character == "\r" || character == -1)
            return 1'b1;
        void'($ungetc(character, file));
        return 1'b0;
    endfunction

    // the next value, past whole-line comments
    task automatic next_token(input integer file, output string token, output bit found);
        string comment;

        found = $fscanf(file, "%s", token) == 1;
        while (found && token[0] == "#") begin
            void'($fgets(comment, file));
            found = $fscanf(file, "%s", token) == 1;
        end
    endtask

    task automatic read_pixels(input string path);
        integer file;
        int     tokens;
        bit     ended;
        bit     found;
        bit     valid;
        real    volts;
        string  line;
        string  first;
        string  second;
        string  extra;
        string  token;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "score_tb: cannot open pixels file %s", path);

        // size, after any comment lines
        tokens = 0;
        while (tokens <= 0) begin
            line = "";
            if ($fgets(line, file) <= 0)
                $fatal(1, "score_tb: %s has no ROWS COLS line", path);
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            tokens = $sscanf(line, "%s %s %s", first, second, extra);
        end
        if (tokens != 2 || !is_integer(first) || !is_integer(second))
            $fatal(1, "score_tb: %s: expected ROWS COLS before the first row", path);
        rows    = first.atoi();
        columns = second.atoi();
        if (rows < 3 || columns < 3)
            $fatal(1, "score_tb: %s: %0d x %0d has no interior pixel", path, rows, columns);
        image = new[rows * columns];

        // rows, each ending its own line
        for (int row = 0; row < rows; row++)
            for (int column = 0; column < columns; column++) begin
                next_token(file, token, found);
                if (!found)
                    $fatal(1, "score_tb: %s ends in row %0d of %0d", path, row, rows);
                to_volts(token, volts, valid);
                if (!valid)
                    $fatal(1, "score_tb: %s row %0d: %s is not a number", path, row, token);
                image[row * columns + column] = volts;
                ended = line_ended(file);
                if (ended && column < columns - 1)
                    $fatal(1, "score_tb: %s row %0d: %0d values, expected %0d",
                           path, row, column + 1, columns);
                if (!ended && column == columns - 1)
                    $fatal(1, "score_tb: %s row %0d: more than %0d values", path, row,
                           columns);
            end

        next_token(file, token, found);
        if (found)
            $fatal(1, "score_tb: %s: text after the last row (%s)", path, token);
        $fclose(file);
    endtask

    function automatic real at(input int row, input int column);
        return image[row * columns + column];
    endfunction

    // ------------------------------------------------------------------------
    // Evaluations
    // ------------------------------------------------------------------------

    initial begin
        string  params_path;
        string  pixels_path;
        string  flags_path;
        integer flags_file;

        ctrl       = 1'b0;
        test       = 1'b0;
        tile_force = '0;

        if (!$value$plusargs("monarc_params=%s", params_path))
            $fatal(1, "score_tb: +monarc_params=FILE is required");
        if (!$value$plusargs("pixels=%s", pixels_path))
            $fatal(1, "score_tb: +pixels=FILE is required");
        if (!$value$plusargs("flags=%s", flags_path))
            $fatal(1, "score_tb: +flags=FILE is required");

        read_pixels(pixels_path);
        flags_file = $fopen(flags_path, "w");
        if (flags_file == 0)
            $fatal(1, "score_tb: cannot write flags file %s", flags_path);

        // neighbours clockwise from north, row r growing southward
        for (int r = 1; r <= rows - 2; r++)
            for (int c = 1; c <= columns - 2; c++) begin
                ctrl   = 1'b0;
                pixel0 = at(r,     c);
                pixel1 = at(r - 1, c);
                pixel2 = at(r - 1, c + 1);
                pixel3 = at(r,     c + 1);
                pixel4 = at(r + 1, c + 1);
                pixel5 = at(r + 1, c);
                pixel6 = at(r + 1, c - 1);
                pixel7 = at(r,     c - 1);
                pixel8 = at(r - 1, c - 1);

                #(PRECHARGE_NS);
                ctrl = 1'b1;
                #(EVALUATE_NS - READ_NS);
                $fwrite(flags_file, "%0d %0d %b %b\n", r, c, flag_max, flag_min);
                #(READ_NS);
            end

        ctrl = 1'b0;
        $fclose(flags_file);
        $finish;
    end

endmodule
