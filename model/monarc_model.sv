// ----------------------------------------------------------------------------
// monarc_model.sv   Real-number model of the MONARC tile
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// Decisions turn on picoseconds, so the time precision is 1 fs.
module monarc_model (
    input  real        pixel0,
    input  real        pixel1,
    input  real        pixel2,
    input  real        pixel3,
    input  real        pixel4,
    input  real        pixel5,
    input  real        pixel6,
    input  real        pixel7,
    input  real        pixel8,
    input  logic       ctrl,
    input  logic       test,
    input  logic [8:0] tile_force,
    output logic       flag_max,
    output logic       flag_min
);

    localparam real NEVER      = 1.0e30;
    localparam int  PARAMETERS = 64;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real vdd_v;
    real t0_ns;
    real k_ns;
    real vt_v;
    real slope_v;
    real force_ns;
    real or_delay_ns      [1:8];
    real or_count_ns      [1:8];
    real or_replica_ns;
    real or_window_ns;
    real and_delay_ns     [1:8];
    real and_count_ns     [1:8];
    real and_replica_ns;
    real and_window_ns;
    real max_offset_ns;
    real min_offset_ns;
    real max_sense;
    real min_sense;
    real flag_ns;
    real offset_v         [0:8];
    real or_path_offset_ns;
    real or_replica_offset_ns;
    real and_path_offset_ns;
    real and_replica_offset_ns;

    string names    [0:PARAMETERS-1];
    real   values   [0:PARAMETERS-1];
    bit    required [0:PARAMETERS-1];
    bit    given    [0:PARAMETERS-1];
    int    declared;

    task automatic declare(input string name, input real typical, input bit needed);
        names[declared]    = name;
        values[declared]   = typical;
        required[declared] = needed;
        given[declared]    = 1'b0;
        declared           = declared + 1;
    endtask

    function automatic int index_of(input string name);
        string known;
        int    found;

        found = -1;
        for (int i = 0; i < declared; i++) begin
            known = names[i];
            if (known == name)
                found = i;
        end
        return found;
    endfunction

    function automatic real value_of(input string name);
        int index;

        index = index_of(name);
        if (index < 0)
            $fatal(1, "monarc_model: no parameter %s", name);
        return values[index];
    endfunction

    // A plain decimal number with an optional exponent and nothing after it.
    function automatic bit is_number(input string text);
        int  position;
        int  digits;
        bit  valid;
        byte character;

        position = 0;
        digits   = 0;
        valid    = 1'b1;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            valid = 1'b0;
        if (valid && position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0)
                valid = 1'b0;
        end
        if (position != text.len())
            valid = 1'b0;
        return valid;
    endfunction

    // Built-in values are typical figures of this design and serve the logic
    // bench only. The scored rows always load a file fitted at their corner.
    //   branch  t(0.7 V) 19.0 ns, t(1.2 V) 7.5 ns, lead 5.0 ps/mV at 1.2 V
    //   trees   OR path 85 ps with its replica 23.5 ps faster, AND path 65 ps
    //           with its replica 22.7 ps slower (design notes 2.4)
    task automatic declare_all();
        declared = 0;
        declare("vdd_v",   1.2,    1'b1);
        declare("t0_ns",   5.460,  1'b1);
        declare("k_ns",    277.2,  1'b1);
        declare("vt_v",    0.3841, 1'b1);
        declare("slope_v", 0.070,  1'b1);
        declare("force_ns", 1.0,   1'b1);

        for (int k = 1; k <= 8; k++)
            declare($sformatf("or_delay_ns_%0d", k), 0.085, 1'b1);
        declare("or_replica_ns", 0.0615, 1'b1);
        for (int k = 1; k <= 8; k++)
            declare($sformatf("or_count_ns_%0d", k), 0.0, 1'b1);
        declare("or_window_ns", 0.005, 1'b1);

        for (int k = 1; k <= 8; k++)
            declare($sformatf("and_delay_ns_%0d", k), 0.065, 1'b1);
        declare("and_replica_ns", 0.0877, 1'b1);
        for (int k = 1; k <= 8; k++)
            declare($sformatf("and_count_ns_%0d", k), 0.0, 1'b1);
        declare("and_window_ns", 0.005, 1'b1);

        declare("max_offset_ns", 0.0, 1'b1);
        declare("min_offset_ns", 0.0, 1'b1);
        declare("max_sense",     1.0, 1'b1);
        declare("min_sense",     1.0, 1'b1);
        declare("flag_ns",       0.1, 1'b1);

        for (int k = 0; k <= 8; k++)
            declare($sformatf("offset_v_%0d", k), 0.0, 1'b0);
        declare("or_path_offset_ns",     0.0, 1'b0);
        declare("or_replica_offset_ns",  0.0, 1'b0);
        declare("and_path_offset_ns",    0.0, 1'b0);
        declare("and_replica_offset_ns", 0.0, 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    task automatic read_parameters(input string path);
        integer file;
        int     line_number;
        int     tokens;
        int     index;
        string  line;
        string  name;
        string  text;
        string  extra;
        string  known;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "monarc_model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;

            // comment
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end

            tokens = $sscanf(line, "%s %s %s", name, text, extra);
            if (tokens <= 0)
                continue;
            if (tokens != 2)
                $fatal(1, "monarc_model: %s line %0d: expected one name and one value",
                       path, line_number);

            index = index_of(name);
            if (index < 0)
                $fatal(1, "monarc_model: %s line %0d: unknown parameter %s",
                       path, line_number, name);
            if (given[index])
                $fatal(1, "monarc_model: %s line %0d: %s given twice",
                       path, line_number, name);
            if (!is_number(text))
                $fatal(1, "monarc_model: %s line %0d: %s has no numeric value (%s)",
                       path, line_number, name, text);
            values[index] = text.atoreal();
            given[index]  = 1'b1;
        end
        $fclose(file);

        // optional names keep their zero
        for (int i = 0; i < declared; i++) begin
            known = names[i];
            if (!given[i] && required[i])
                $fatal(1, "monarc_model: %s has no %s", path, known);
        end
    endtask

    task automatic load_parameters();
        string path;

        declare_all();
        if ($value$plusargs("monarc_params=%s", path))
            read_parameters(path);

        vdd_v    = value_of("vdd_v");
        t0_ns    = value_of("t0_ns");
        k_ns     = value_of("k_ns");
        vt_v     = value_of("vt_v");
        slope_v  = value_of("slope_v");
        force_ns = value_of("force_ns");
        for (int k = 1; k <= 8; k++) begin
            or_delay_ns[k]  = value_of($sformatf("or_delay_ns_%0d", k));
            or_count_ns[k]  = value_of($sformatf("or_count_ns_%0d", k));
            and_delay_ns[k] = value_of($sformatf("and_delay_ns_%0d", k));
            and_count_ns[k] = value_of($sformatf("and_count_ns_%0d", k));
        end
        or_replica_ns  = value_of("or_replica_ns");
        or_window_ns   = value_of("or_window_ns");
        and_replica_ns = value_of("and_replica_ns");
        and_window_ns  = value_of("and_window_ns");
        max_offset_ns  = value_of("max_offset_ns");
        min_offset_ns  = value_of("min_offset_ns");
        max_sense      = value_of("max_sense");
        min_sense      = value_of("min_sense");
        flag_ns        = value_of("flag_ns");
        for (int k = 0; k <= 8; k++)
            offset_v[k] = value_of($sformatf("offset_v_%0d", k));
        or_path_offset_ns     = value_of("or_path_offset_ns");
        or_replica_offset_ns  = value_of("or_replica_offset_ns");
        and_path_offset_ns    = value_of("and_path_offset_ns");
        and_replica_offset_ns = value_of("and_replica_offset_ns");

        if (max_sense != 1.0 && max_sense != -1.0)
            $fatal(1, "monarc_model: max_sense must be +1 or -1, not %g", max_sense);
        if (min_sense != 1.0 && min_sense != -1.0)
            $fatal(1, "monarc_model: min_sense must be +1 or -1, not %g", min_sense);
        if (k_ns <= 0.0 || slope_v <= 0.0)
            $fatal(1, "monarc_model: k_ns and slope_v must be positive");
        if (force_ns < 0.0 || flag_ns < 0.0 || or_window_ns < 0.0 || and_window_ns < 0.0)
            $fatal(1, "monarc_model: force_ns, flag_ns and the windows must not be negative");
    endtask

    // ------------------------------------------------------------------------
    // Branch
    // ------------------------------------------------------------------------

    // t(V) = t0 + k / ln^2(1 + exp((V - Vt) / slope))
    function automatic real crossing_ns(input real volts);
        real x;
        real softplus;

        x = (volts - vt_v) / slope_v;
        if (x > 40.0)
            softplus = x;
        else
            softplus = $ln(1.0 + $exp(x));
        if (softplus <= 0.0)
            return NEVER;
        return t0_ns + k_ns / (softplus * softplus);
    endfunction

    // ------------------------------------------------------------------------
    // Trees and replicas
    // ------------------------------------------------------------------------

    real arrival [0:8];
    real first;
    real centre_first;
    real last;
    real centre_last;

    // The AND tree rises only once all eight neighbours have arrived, so one
    // arrival still at NEVER holds the latest there.
    task automatic update_trees();
        real earliest;
        real latest;
        int  together;

        earliest = NEVER;
        latest   = -NEVER;
        for (int k = 1; k <= 8; k++) begin
            if (arrival[k] + or_delay_ns[k] < earliest)
                earliest = arrival[k] + or_delay_ns[k];
            if (arrival[k] + and_delay_ns[k] > latest)
                latest = arrival[k] + and_delay_ns[k];
        end

        // first = min(a_k + or_delay_k) + or_count_N
        first = NEVER;
        if (earliest < NEVER) begin
            together = 0;
            for (int k = 1; k <= 8; k++)
                if (arrival[k] + or_delay_ns[k] - earliest <= or_window_ns)
                    together++;
            first = earliest + or_count_ns[together] + or_path_offset_ns;
        end

        // last = max(a_k + and_delay_k) + and_count_N
        last = NEVER;
        if (latest < NEVER) begin
            together = 0;
            for (int k = 1; k <= 8; k++)
                if (latest - (arrival[k] + and_delay_ns[k]) <= and_window_ns)
                    together++;
            last = latest + and_count_ns[together] + and_path_offset_ns;
        end

        centre_first = NEVER;
        centre_last  = NEVER;
        if (arrival[0] < NEVER) begin
            centre_first = arrival[0] + or_replica_ns + or_replica_offset_ns;
            centre_last  = arrival[0] + and_replica_ns + and_replica_offset_ns;
        end
    endtask

    // ------------------------------------------------------------------------
    // Mutexes
    // ------------------------------------------------------------------------

    function automatic real earlier(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    function automatic real later(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    // Request a wins when a + offset < b. The offset moves the point where the
    // grant changes sides, but the arbiter cannot decide before one request
    // has actually arrived, and a request that never comes cannot win.
    function automatic real decision_ns(input real request_a, input real offset,
                                        input real request_b);
        if (request_a >= NEVER && request_b >= NEVER)
            return NEVER;
        if (request_a >= NEVER)
            return request_b;
        return later(earlier(request_a + offset, request_b), earlier(request_a, request_b));
    endfunction

    function automatic bit wins(input real request_a, input real offset,
                                input real request_b);
        return request_a < NEVER && request_a + offset < request_b;
    endfunction

    // ------------------------------------------------------------------------
    // Evaluation
    // ------------------------------------------------------------------------

    logic       max_state;
    logic       min_state;
    bit         evaluating;
    bit         max_decided;
    bit         min_decided;
    int         evaluation;
    int         revision;
    logic [8:0] force_before;
    real        pixel [0:8];

    assign flag_max = max_state;
    assign flag_min = min_state;

    initial begin
        max_state    = 1'b0;
        min_state    = 1'b0;
        evaluating   = 1'b0;
        max_decided  = 1'b0;
        min_decided  = 1'b0;
        evaluation   = 0;
        revision     = 0;
        force_before = '0;
        for (int k = 0; k <= 8; k++)
            arrival[k] = NEVER;
        load_parameters();
    end

    // A decision waits in its own thread and is dropped when the arrivals
    // have changed since it was scheduled, because a later force can still
    // bring an earlier tree output in test mode. A forked thread reads its
    // arguments only when it starts, so they come from module variables that
    // a later schedule changes together.
    real max_at_ns;
    real min_at_ns;

    task automatic decide_max(input int seen, input real at_ns);
        bit grant;
        int started;

        #(later(at_ns - $realtime, 0.0));
        if (seen != revision || max_decided)
            return;
        max_decided = 1'b1;
        grant       = wins(centre_first, max_offset_ns, first);
        started     = evaluation;
        #(flag_ns);
        if (started == evaluation)
            max_state = (max_sense > 0.0) ? grant : !grant;
    endtask

    task automatic decide_min(input int seen, input real at_ns);
        bit grant;
        int started;

        #(later(at_ns - $realtime, 0.0));
        if (seen != revision || min_decided)
            return;
        min_decided = 1'b1;
        grant       = wins(last, min_offset_ns, centre_last);
        started     = evaluation;
        #(flag_ns);
        if (started == evaluation)
            min_state = (min_sense > 0.0) ? grant : !grant;
    endtask

    task automatic schedule();
        revision = revision + 1;
        update_trees();
        max_at_ns = decision_ns(centre_first, max_offset_ns, first);
        min_at_ns = decision_ns(last, min_offset_ns, centre_last);
        if (!max_decided && max_at_ns < NEVER)
            fork
                decide_max(revision, max_at_ns);
            join_none
        if (!min_decided && min_at_ns < NEVER)
            fork
                decide_min(revision, min_at_ns);
            join_none
    endtask

    // release and precharge
    always @(ctrl) begin
        if (ctrl === 1'b1 && !evaluating) begin
            evaluating = 1'b1;
            pixel[0]   = pixel0;
            pixel[1]   = pixel1;
            pixel[2]   = pixel2;
            pixel[3]   = pixel3;
            pixel[4]   = pixel4;
            pixel[5]   = pixel5;
            pixel[6]   = pixel6;
            pixel[7]   = pixel7;
            pixel[8]   = pixel8;
            for (int k = 0; k <= 8; k++) begin
                arrival[k] = NEVER;
                if (test === 1'b0)
                    arrival[k] = $realtime + crossing_ns(pixel[k] + offset_v[k]);
                if (tile_force[k] === 1'b1)
                    arrival[k] = earlier(arrival[k], $realtime + force_ns);
            end
            schedule();
        end else if (ctrl !== 1'b1 && evaluating) begin
            evaluating  = 1'b0;
            evaluation  = evaluation + 1;
            revision    = revision + 1;
            max_decided = 1'b0;
            min_decided = 1'b0;
            max_state   = 1'b0;
            min_state   = 1'b0;
            for (int k = 0; k <= 8; k++)
                arrival[k] = NEVER;
        end
    end

    // A test nMOS pulls its node low whenever its force is high, so a force
    // that rises during evaluation brings its arrival force_ns later.
    always @(tile_force) begin
        if (evaluating) begin
            for (int k = 0; k <= 8; k++)
                if (tile_force[k] === 1'b1 && force_before[k] !== 1'b1)
                    arrival[k] = earlier(arrival[k], $realtime + force_ns);
            schedule();
        end
        force_before = tile_force;
    end

endmodule
