// Self-checking bench of the trim search in Icarus. benches/trim_rtl.py writes the
// vectors from the trim sweeps: for each case its name, the routine's code, whether
// it is a listed miss, and the comparator's two inputs at each code in microvolts,
// Q1's base less the target and Q1's base less the target's tap. The bench ends with
// the lines "failures = N" and "reset_unknowns = N".
module trim_search_tb;

    localparam int SETTLE_CYCLES = 20;
    localparam int RELEASE_CYCLES = 2;
    localparam int TRIAL_CYCLES = 2 * SETTLE_CYCLES + RELEASE_CYCLES;
    localparam int SEARCH_CYCLES = 4 * TRIAL_CYCLES;
    // the comparator's level counts over the last three cycles of each trial
    localparam int WINDOW_CYCLES = 3;
    // the comparator's inputs reach their new level this many cycles after the trim pins move
    localparam int COMPARATOR_DELAY = SETTLE_CYCLES - 5;
    localparam int HOLD_CYCLES = 50;
    localparam int IDLE_CYCLES = 20;
    localparam int CODES = 16;
    localparam int MAX_CASES = 64;
    localparam int MAX_PRINTED = 100;

    localparam int SETTLED = 0;
    localparam int TOGGLING = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       self_trim = 1'b1;
    logic [3:0] host_trim = 4'd5;
    logic       higher = 1'b0;
    logic [3:0] trim;
    logic       auto_zero;
    logic       far_top;
    logic       done;

    trim_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .self_trim(self_trim),
        .host_trim(host_trim),
        .higher(higher),
        .trim(trim),
        .auto_zero(auto_zero),
        .far_top(far_top),
        .done(done)
    );

    always #5 clk = ~clk;

    // cases
    reg [8*32-1:0] case_name [0:MAX_CASES-1];
    integer        case_code [0:MAX_CASES-1];
    integer        case_listed [0:MAX_CASES-1];
    integer        x_target [0:MAX_CASES*CODES-1];
    integer        x_tap [0:MAX_CASES*CODES-1];
    integer        case_count;

    // bench state
    integer failures = 0;
    integer reset_unknowns = 0;
    integer printed_unknowns = 0;
    integer edge_count = 0;
    integer search_edge = -1;
    time    last_rise = 0;
    reg     watch_edges = 1'b0;
    reg [3:0] last_result = 4'd8;
    reg     reset_seen = 1'b0;

    // comparator model
    integer    model_case = 0;
    integer    comparator_mode = SETTLED;
    integer    x_far = 0;
    reg        zeroing = 1'b0;
    reg [3:0]  model_code = 4'd8;
    integer    model_age = 0;

    always @(posedge clk) begin
        edge_count = edge_count + 1;
        last_rise = $time;
    end

    function automatic integer x_selected(input integer index, input reg top, input reg [3:0] code);
        x_selected = top ? x_tap[index * CODES + code] : x_target[index * CODES + code];
    endfunction

    // Trial code k is read against code 15 with the tap up to 8, and against code 0
    // with the target from 9 up
    function automatic reg above_at(input integer index, input reg [3:0] code);
        reg top;
        begin
            top = code <= 8;
            above_at = (x_selected(index, top, code) > x_selected(index, top, top ? 4'd15 : 4'd0)) ^ top;
        end
    endfunction

    // Code of trial t: the bits found before it, a 0 at its bit and 1s below it
    function automatic [3:0] trial_code(input integer index, input integer trial);
        reg [3:0] found;
        reg [3:0] bit_under_test;
        integer   position;
        begin
            found = 4'd0;
            for (position = 0; position < trial; position = position + 1) begin
                bit_under_test = 4'b1000 >> position;
                if (above_at(index, found | (bit_under_test - 4'd1)))
                    found = found | bit_under_test;
            end
            bit_under_test = 4'b1000 >> trial;
            trial_code = found | (bit_under_test - 4'd1);
        end
    endfunction

    function automatic [3:0] reference_code(input integer index);
        reg [3:0] last;
        begin
            last = trial_code(index, 3);
            reference_code = above_at(index, last) ? last + 4'd1 : last;
        end
    endfunction

    // Comparator, driven between clock edges. Its inputs follow the code on the pins
    // COMPARATOR_DELAY cycles after they move. It stores the selected input at the code
    // on the pins when auto_zero falls, is low while auto_zero is high, and otherwise
    // shows whether the selected input lies above the stored one. In the toggling mode
    // it flips every cycle from the fall of auto_zero to the last three cycles of a trial.
    always @(negedge clk) begin
        integer since_start;
        integer phase;
        if (trim !== model_code) begin
            model_code = trim;
            model_age  = 0;
        end else begin
            model_age = model_age + 1;
        end
        if (zeroing && auto_zero === 1'b0)
            x_far = x_selected(model_case, far_top, trim);
        zeroing = auto_zero !== 1'b0;

        since_start = edge_count - search_edge;
        phase = since_start % TRIAL_CYCLES;
        if (zeroing) begin
            higher = 1'b0;
        end else if (comparator_mode == TOGGLING && search_edge >= 0 && since_start < SEARCH_CYCLES
                     && phase >= SETTLE_CYCLES && phase < TRIAL_CYCLES - WINDOW_CYCLES) begin
            higher = ~higher;
        end else if (model_age >= COMPARATOR_DELAY && ^model_code !== 1'bx && far_top !== 1'bx) begin
            higher = x_selected(model_case, far_top, model_code) > x_far;
        end
    end

    // Unknown outputs from the first reset on, one count a bit and a cycle
    task automatic count_one(input reg value, input string name, input string where);
        begin
            if (value === 1'bx || value === 1'bz) begin
                reset_unknowns = reset_unknowns + 1;
                if (printed_unknowns < MAX_PRINTED)
                    $display("UNKNOWN %0s is %b %0s, cycle %0d", name, value, where, edge_count);
                printed_unknowns = printed_unknowns + 1;
            end
        end
    endtask

    task automatic count_unknowns(input string where);
        integer position;
        begin
            for (position = 0; position < 4; position = position + 1)
                count_one(trim[position], $sformatf("trim[%0d]", position), where);
            count_one(auto_zero, "auto_zero", where);
            count_one(far_top, "far_top", where);
            count_one(done, "done", where);
        end
    endtask

    always @(negedge clk) if (reset_seen) count_unknowns("at a falling clock edge");

    string test_name = "reset";

    task automatic fail(input integer index, input string what);
        begin
            failures = failures + 1;
            $display("FAIL %0s, %0s: %0s", case_name[index], test_name, what);
        end
    endtask

    // While watched, the trim pins may change only on a rising clock edge
    integer watched_case = 0;
    always @(trim)
        if (watch_edges && $time != last_rise)
            fail(watched_case, $sformatf("trim pins moved to %b at %0t, off the clock edge", trim, $time));

    // One search of case index. Start pulses are added at the cycles set in
    // extra_starts, counted from the accepted start, which the search ignores.
    reg [SEARCH_CYCLES+1:0] extra_starts;

    task automatic run_search(input integer index, input integer mode, input integer after_done);
        integer    since;
        integer    trial;
        integer    phase;
        integer    first_bad_done;
        integer    bad_trial [0:3];
        reg [5:0]  bad_word [0:3];
        reg [5:0]  wanted_word [0:3];
        reg [5:0]  wanted;
        reg [3:0]  code;
        reg [3:0]  result;
        reg [3:0]  expected;
        reg        held;
        begin
            model_case = index;
            comparator_mode = mode;
            expected = reference_code(index);
            for (trial = 0; trial < 4; trial = trial + 1)
                bad_trial[trial] = -1;
            first_bad_done = -1;

            // start pulse, seen by the next rising edge
            @(negedge clk);
            if (after_done && done !== 1'b1)
                fail(index, "done was not high before a start after done");
            start = 1'b1;
            search_edge = edge_count + 1;
            @(negedge clk);
            start = extra_starts[1];

            // The search, with done low and each phase's code, auto_zero and far_top on
            // the pins, compared as one word {trim, auto_zero, far_top}
            for (since = 0; since < SEARCH_CYCLES; since = since + 1) begin
                trial = since / TRIAL_CYCLES;
                phase = since % TRIAL_CYCLES;
                code = trial_code(index, trial);
                wanted = {phase < SETTLE_CYCLES + RELEASE_CYCLES ? (code < 8 ? 4'd15 : 4'd0) : code,
                          phase < SETTLE_CYCLES, code < 8};
                if (done !== 1'b0 && first_bad_done < 0)
                    first_bad_done = since;
                if ({trim, auto_zero, far_top} !== wanted && bad_trial[trial] < 0) begin
                    bad_trial[trial] = since;
                    bad_word[trial] = {trim, auto_zero, far_top};
                    wanted_word[trial] = wanted;
                end
                @(negedge clk);
                start = extra_starts[since + 2];
            end
            start = 1'b0;
            if (first_bad_done >= 0)
                fail(index, $sformatf("done was not low in cycle %0d of the search", first_bad_done));
            for (trial = 0; trial < 4; trial = trial + 1)
                if (bad_trial[trial] >= 0)
                    fail(index, $sformatf({"trial %0d put code %0d, auto_zero %b and far_top %b out in cycle %0d, ",
                                           "not %0d, %b and %b"}, trial, bad_word[trial][5:2], bad_word[trial][1],
                                          bad_word[trial][0], bad_trial[trial], wanted_word[trial][5:2],
                                          wanted_word[trial][1], wanted_word[trial][0]));

            // done rises after four trials with the result
            result = trim;
            last_result = result;
            if (done !== 1'b1 || auto_zero !== 1'b1 || far_top !== 1'b0)
                fail(index, $sformatf("done, auto_zero and far_top were %b, %b and %b after %0d cycles, not 1, 1 and 0",
                                      done, auto_zero, far_top, SEARCH_CYCLES));
            if (result !== expected)
                fail(index, $sformatf("search held code %0d, its comparator inputs give %0d", result, expected));
            if (result !== case_code[index][3:0] && !case_listed[index])
                fail(index, $sformatf("search held code %0d, the routine picks %0d", result, case_code[index]));
            else if (result !== case_code[index][3:0])
                $display("MISS %0s: search held code %0d, the routine picks %0d, a listed miss",
                         case_name[index], result, case_code[index]);
            else if (case_listed[index])
                fail(index, $sformatf("listed as a miss, but the search holds the routine's code %0d", result));

            // the result holds
            held = 1'b1;
            repeat (HOLD_CYCLES) begin
                @(negedge clk);
                if (done !== 1'b1 || trim !== result || auto_zero !== 1'b1 || far_top !== 1'b0)
                    held = 1'b0;
            end
            if (!held)
                fail(index, "result or done did not hold after the search");
            extra_starts = '0;
            search_edge = -1;
        end
    endtask

    // Reset at a cycle of a search: code 8, done and far_top low and auto_zero high at once,
    // through the reset and the idle cycles after it
    task automatic reset_during_search(input integer index, input integer at_cycle);
        reg ok;
        begin
            model_case = index;
            comparator_mode = SETTLED;
            @(negedge clk);
            start = 1'b1;
            search_edge = edge_count + 1;
            @(negedge clk);
            start = 1'b0;
            repeat (at_cycle) @(negedge clk);
            ok = 1'b1;
            rst_n = 1'b0;
            #1;
            count_unknowns("just after reset");
            if ({trim, done, auto_zero, far_top} !== {4'd8, 3'b010})
                ok = 1'b0;
            repeat (3) begin
                @(negedge clk);
                if ({trim, done, auto_zero, far_top} !== {4'd8, 3'b010})
                    ok = 1'b0;
            end
            rst_n = 1'b1;
            search_edge = -1;
            repeat (IDLE_CYCLES) begin
                @(negedge clk);
                if ({trim, done, auto_zero, far_top} !== {4'd8, 3'b010})
                    ok = 1'b0;
            end
            if (!ok)
                fail(index, $sformatf("reset in cycle %0d of a search did not give code 8 with done low", at_cycle));
        end
    endtask

    // The host's path, after a search of case index has ended with last_result held.
    // The pins change owner on the clock edge after self_trim moves, follow every
    // host word while the host owns them, and a start then does nothing.
    task automatic host_path(input integer index, input integer lose_at);
        integer word;
        reg     ok;
        reg     quiet;
        begin
            watched_case = index;
            watch_edges = 1'b1;

            // hand the pins to the host
            @(negedge clk);
            host_trim = ~last_result;
            self_trim = 1'b0;
            #1;
            if (trim !== last_result)
                fail(index, "the pins left the search's code before a clock edge");
            @(posedge clk);
            #1;
            if (trim !== host_trim)
                fail(index, $sformatf("the pins carried %b after the edge, not the host's %b", trim, host_trim));
            watch_edges = 1'b0;

            // every host word
            ok = 1'b1;
            for (word = 0; word < 16; word = word + 1) begin
                @(negedge clk);
                host_trim = word;
                #1;
                if (trim !== host_trim)
                    ok = 1'b0;
                @(negedge clk);
                if (trim !== host_trim || auto_zero !== 1'b1 || far_top !== 1'b0 || done !== 1'b1)
                    ok = 1'b0;
            end
            if (!ok)
                fail(index, "the pins did not follow every host word, or the search's outputs moved");

            // a start while the host owns the pins
            host_trim = 4'd10;
            #1;
            watch_edges = 1'b1;
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            quiet = 1'b1;
            repeat (SEARCH_CYCLES + IDLE_CYCLES) begin
                @(negedge clk);
                if (trim !== host_trim || auto_zero !== 1'b1 || far_top !== 1'b0 || done !== 1'b1)
                    quiet = 1'b0;
            end
            if (!quiet)
                fail(index, "a start while the host owned the pins moved an output");

            // hand the pins back: the held result on the next edge
            @(negedge clk);
            self_trim = 1'b1;
            #1;
            if (trim !== host_trim)
                fail(index, "the pins left the host's word before a clock edge");
            @(posedge clk);
            #1;
            if (trim !== last_result || done !== 1'b1)
                fail(index, $sformatf("the pins carried %0d and done %b after the hand-back, not the held %0d and 1",
                                      trim, done, last_result));

            // A search that loses the pins stops. Taken back, they carry code 8 with done low.
            model_case = index;
            comparator_mode = SETTLED;
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            repeat (lose_at) @(negedge clk);
            self_trim = 1'b0;
            #1;
            @(posedge clk);
            #1;
            if (trim !== host_trim || auto_zero !== 1'b1 || far_top !== 1'b0 || done !== 1'b0)
                fail(index, $sformatf("losing the pins in cycle %0d of a search left code %0d, auto_zero %b, far_top %b, done %b",
                                      lose_at, trim, auto_zero, far_top, done));
            repeat (SEARCH_CYCLES) @(negedge clk);
            self_trim = 1'b1;
            @(posedge clk);
            #1;
            ok = trim === 4'd8 && done === 1'b0 && auto_zero === 1'b1 && far_top === 1'b0;
            repeat (IDLE_CYCLES) begin
                @(negedge clk);
                if (trim !== 4'd8 || done !== 1'b0 || auto_zero !== 1'b1 || far_top !== 1'b0)
                    ok = 1'b0;
            end
            if (!ok)
                fail(index, "taken back after a stopped search, the pins did not hold code 8 with done low");
            watch_edges = 1'b0;
        end
    endtask

    // Reset while the host owns the pins: code 8 in reset, the host's word from the
    // first edge after it
    task automatic reset_with_host(input integer index);
        reg ok;
        begin
            @(negedge clk);
            self_trim = 1'b0;
            host_trim = 4'd3;
            rst_n = 1'b0;
            #1;
            count_unknowns("just after reset");
            ok = {trim, done, auto_zero, far_top} === {4'd8, 3'b010};
            repeat (3) begin
                @(negedge clk);
                if ({trim, done, auto_zero, far_top} !== {4'd8, 3'b010})
                    ok = 1'b0;
            end
            if (!ok)
                fail(index, "reset with self_trim low did not give code 8 with done low");
            rst_n = 1'b1;
            @(negedge clk);
            if (trim !== host_trim || done !== 1'b0)
                fail(index, $sformatf("after reset the host did not own the pins: code %0d", trim));
            self_trim = 1'b1;
            @(negedge clk);
            if (trim !== 4'd8 || done !== 1'b0)
                fail(index, $sformatf("taken back after reset, the pins carried %0d, not 8", trim));
        end
    endtask

    // vectors
    task read_cases;
        string  path;
        integer file;
        integer count;
        integer index;
        integer code;
        integer value;
        integer got;
        integer bad;
        begin
            if (!$value$plusargs("vectors=%s", path))
                $fatal(1, "no +vectors=FILE given");
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "cannot open %0s", path);
            got = $fscanf(file, "%d", count);
            if (got != 1 || count < 1 || count > MAX_CASES)
                $fatal(1, "%0s does not start with a case count from 1 to %0d", path, MAX_CASES);
            for (index = 0; index < count; index = index + 1) begin
                got = $fscanf(file, "%s %d %d", case_name[index], case_code[index], case_listed[index]);
                bad = got != 3 || case_code[index] < 0 || case_code[index] > 15
                      || (case_listed[index] != 0 && case_listed[index] != 1);
                for (code = 0; code < 2 * CODES; code = code + 1) begin
                    if ($fscanf(file, "%d", value) != 1)
                        bad = 1;
                    if (code < CODES)
                        x_target[index * CODES + code] = value;
                    else
                        x_tap[index * CODES + code - CODES] = value;
                end
                if (bad)
                    $fatal(1, "%0s: case %0d is not a name, a code, a miss flag and 32 microvolt readings",
                           path, index + 1);
            end
            $fclose(file);
            case_count = count;
            $display("cases read %0d", case_count);
        end
    endtask

    integer index;
    integer other;

    initial begin
        read_cases();
        extra_starts = '0;
        if (dut.SETTLE_CYCLES != SETTLE_CYCLES || dut.RELEASE_CYCLES != RELEASE_CYCLES)
            $fatal(1, "the search settles %0d and releases %0d cycles, the bench expects %0d and %0d",
                   dut.SETTLE_CYCLES, dut.RELEASE_CYCLES, SETTLE_CYCLES, RELEASE_CYCLES);

        // power-on reset, with the clock running
        #2 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 count_unknowns("just after reset");
        repeat (4) @(negedge clk);
        if ({trim, done, auto_zero, far_top} !== {4'd8, 3'b010}) begin
            failures = failures + 1;
            $display("FAIL reset: code %0d, done %b, auto_zero %b, far_top %b in reset, not 8 and 0s",
                     trim, done, auto_zero, far_top);
        end
        rst_n = 1'b1;
        repeat (IDLE_CYCLES) @(negedge clk);
        if ({trim, done, auto_zero, far_top} !== {4'd8, 3'b010}) begin
            failures = failures + 1;
            $display("FAIL reset: code %0d, done %b, auto_zero %b, far_top %b before the first start, not 8 and 0s",
                     trim, done, auto_zero, far_top);
        end

        for (index = 0; index < case_count; index = index + 1) begin
            other = (index + 1) % case_count;

            // a search with a settling comparator
            test_name = "search";
            run_search(index, SETTLED, 0);
            $display("case %0s: routine code %0d, search code %0d", case_name[index], case_code[index], last_result);

            // a start after done runs a new search, here on the next case
            test_name = $sformatf("start after done on %0s", case_name[index]);
            run_search(other, SETTLED, 1);

            // starts during the search are ignored
            test_name = "starts during the search";
            extra_starts[1] = 1'b1;
            extra_starts[SETTLE_CYCLES + (7 + 11 * index) % (SEARCH_CYCLES - SETTLE_CYCLES - 2)] = 1'b1;
            extra_starts[SEARCH_CYCLES - 1] = 1'b1;
            extra_starts[SEARCH_CYCLES] = 1'b1;
            run_search(index, SETTLED, 1);

            // a comparator that toggles from the release to the last three cycles of each trial
            test_name = "comparator toggling before its window";
            run_search(index, TOGGLING, 1);

            // the host's path, then a clean search
            test_name = "host path";
            host_path(index, 5 + (SEARCH_CYCLES - 10) * index / case_count);
            test_name = "search after the host path";
            run_search(index, SETTLED, 0);

            // reset in the middle of a search, then a clean search
            test_name = "reset during a search";
            reset_during_search(index, 50 + (SEARCH_CYCLES - 100) * index / case_count);
            test_name = "search after a reset";
            run_search(index, SETTLED, 0);
        end

        test_name = "reset with the host";
        reset_with_host(0);
        test_name = "search after a reset with the host";
        run_search(0, SETTLED, 0);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
