// Self-checking bench of the trim search in Icarus. benches/trim_rtl.py writes the
// vectors from the committed trim sweeps: for each case its name, the routine's code,
// the comparator bit at each code (code 15 leftmost) and whether the case is a listed
// miss. The bench ends with the lines "failures = N" and "reset_unknowns = N".
module trim_search_tb;

    localparam int SETTLE_CYCLES = 200;
    localparam int SEARCH_CYCLES = 4 * SETTLE_CYCLES;
    // the comparator's level counts over the last three cycles of each trial
    localparam int WINDOW_CYCLES = 3;
    // the bias reaches its new level this many cycles after the trim pins move
    localparam int COMPARATOR_DELAY = 150;
    localparam int HOLD_CYCLES = 50;
    localparam int IDLE_CYCLES = 20;
    localparam int MAX_CASES = 64;
    localparam int MAX_PRINTED = 100;

    localparam int SETTLED = 0;
    localparam int TOGGLING = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       above = 1'b0;
    logic [3:0] trim;
    logic       done;

    trim_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .above(above),
        .trim(trim),
        .done(done)
    );

    always #5 clk = ~clk;

    // cases
    reg [8*32-1:0] case_name [0:MAX_CASES-1];
    reg [15:0]     case_bits [0:MAX_CASES-1];
    integer        case_code [0:MAX_CASES-1];
    integer        case_listed [0:MAX_CASES-1];
    integer        case_count;

    // bench state
    integer failures = 0;
    integer reset_unknowns = 0;
    integer printed_unknowns = 0;
    integer edge_count = 0;
    integer search_edge = -1;
    reg [3:0] last_result = 4'd8;
    reg     reset_seen = 1'b0;

    // comparator model
    reg [15:0] bits = 16'h0000;
    integer    comparator_mode = SETTLED;
    reg [3:0]  model_code = 4'd8;
    integer    model_age = 0;

    always @(posedge clk) edge_count = edge_count + 1;

    function automatic [3:0] reference_code(input [15:0] levels);
        reg [3:0] found;
        integer   position;
        begin
            found = 4'd0;
            for (position = 3; position >= 0; position = position - 1)
                if (levels[found | ((4'd1 << position) - 4'd1)])
                    found = found | (4'd1 << position);
            reference_code = found;
        end
    endfunction

    // Trial k puts the bits found above it, a 0 at its bit and 1s below it
    function automatic [3:0] trial_code(input [15:0] levels, input integer trial);
        reg [3:0] result;
        reg [3:0] below;
        begin
            result = reference_code(levels);
            below  = (4'd1 << (3 - trial)) - 4'd1;
            trial_code = (result & ~((4'd1 << (4 - trial)) - 4'd1)) | below;
        end
    endfunction

    // Comparator, driven between clock edges. It follows the code on the trim pins
    // COMPARATOR_DELAY cycles after they move. In the toggling mode it flips every
    // cycle of a trial but the last three, which carry the settled level.
    always @(negedge clk) begin
        integer since_start;
        if (trim !== model_code) begin
            model_code = trim;
            model_age  = 0;
        end else begin
            model_age = model_age + 1;
        end
        since_start = edge_count - search_edge;
        if (comparator_mode == TOGGLING && search_edge >= 0 && since_start < SEARCH_CYCLES) begin
            if (since_start % SETTLE_CYCLES >= SETTLE_CYCLES - WINDOW_CYCLES)
                above = bits[model_code];
            else
                above = ~above;
        end else if (model_age >= COMPARATOR_DELAY && ^model_code !== 1'bx) begin
            above = bits[model_code];
        end
    end

    // Unknown outputs from the first reset on, one count a bit and a cycle
    task automatic count_unknowns(input string where);
        integer position;
        begin
            for (position = 0; position < 4; position = position + 1)
                if (trim[position] === 1'bx || trim[position] === 1'bz) begin
                    reset_unknowns = reset_unknowns + 1;
                    if (printed_unknowns < MAX_PRINTED)
                        $display("UNKNOWN trim[%0d] is %b %0s, cycle %0d", position, trim[position], where, edge_count);
                    printed_unknowns = printed_unknowns + 1;
                end
            if (done === 1'bx || done === 1'bz) begin
                reset_unknowns = reset_unknowns + 1;
                if (printed_unknowns < MAX_PRINTED)
                    $display("UNKNOWN done is %b %0s, cycle %0d", done, where, edge_count);
                printed_unknowns = printed_unknowns + 1;
            end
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

    // One search of case index. Start pulses are added at the cycles set in
    // extra_starts, counted from the accepted start, which the search ignores.
    reg [SEARCH_CYCLES+1:0] extra_starts;

    task automatic run_search(input integer index, input integer mode, input integer after_done);
        integer    since;
        integer    trial;
        integer    first_bad_done;
        integer    bad_trial [0:3];
        reg [3:0]  bad_code [0:3];
        reg [3:0]  result;
        reg [3:0]  expected;
        reg        held;
        begin
            bits = case_bits[index];
            comparator_mode = mode;
            expected = reference_code(case_bits[index]);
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

            // the search, with done low and each trial's code on the pins throughout
            for (since = 0; since < SEARCH_CYCLES; since = since + 1) begin
                trial = since / SETTLE_CYCLES;
                if (done !== 1'b0 && first_bad_done < 0)
                    first_bad_done = since;
                if (trim !== trial_code(case_bits[index], trial) && bad_trial[trial] < 0) begin
                    bad_trial[trial] = since;
                    bad_code[trial]  = trim;
                end
                @(negedge clk);
                start = extra_starts[since + 2];
            end
            start = 1'b0;
            if (first_bad_done >= 0)
                fail(index, $sformatf("done was not low in cycle %0d of the search", first_bad_done));
            for (trial = 0; trial < 4; trial = trial + 1)
                if (bad_trial[trial] >= 0)
                    fail(index, $sformatf("trial %0d put code %0d on the pins, not %0d, in cycle %0d", trial,
                                          bad_code[trial], trial_code(case_bits[index], trial), bad_trial[trial]));

            // done rises after four trials with the result
            result = trim;
            last_result = result;
            if (done !== 1'b1)
                fail(index, $sformatf("done was %b after %0d cycles", done, SEARCH_CYCLES));
            if (result !== expected)
                fail(index, $sformatf("search held code %0d, its comparator levels give %0d", result, expected));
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
                if (done !== 1'b1 || trim !== result)
                    held = 1'b0;
            end
            if (!held)
                fail(index, "result or done did not hold after the search");
            extra_starts = '0;
        end
    endtask

    // Reset at a cycle of a search: code 8 and done low at once, through the
    // reset and the idle cycles after it
    task automatic reset_during_search(input integer index, input integer at_cycle);
        reg ok;
        begin
            bits = case_bits[index];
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
            if (trim !== 4'd8 || done !== 1'b0)
                ok = 1'b0;
            repeat (3) begin
                @(negedge clk);
                if (trim !== 4'd8 || done !== 1'b0)
                    ok = 1'b0;
            end
            rst_n = 1'b1;
            search_edge = -1;
            repeat (IDLE_CYCLES) begin
                @(negedge clk);
                if (trim !== 4'd8 || done !== 1'b0)
                    ok = 1'b0;
            end
            if (!ok)
                fail(index, $sformatf("reset in cycle %0d of a search did not give code 8 with done low", at_cycle));
        end
    endtask

    // vectors
    task read_cases;
        string  path;
        integer file;
        integer count;
        integer index;
        integer got;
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
                got = $fscanf(file, "%s %d %b %d", case_name[index], case_code[index], case_bits[index],
                              case_listed[index]);
                if (got != 4 || case_code[index] < 0 || case_code[index] > 15 || ^case_bits[index] === 1'bx)
                    $fatal(1, "%0s: case %0d is not a name, a code, 16 bits and a miss flag", path, index + 1);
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

        // power-on reset, with the clock running
        #2 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 count_unknowns("just after reset");
        repeat (4) @(negedge clk);
        if (trim !== 4'd8 || done !== 1'b0)
            $display("FAIL reset: code %0d and done %b in reset, not 8 and 0", trim, done);
        if (trim !== 4'd8 || done !== 1'b0)
            failures = failures + 1;
        rst_n = 1'b1;
        repeat (IDLE_CYCLES) @(negedge clk);
        if (trim !== 4'd8 || done !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL reset: code %0d and done %b before the first start, not 8 and 0", trim, done);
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
            extra_starts[SETTLE_CYCLES + 37 + 13 * index] = 1'b1;
            extra_starts[SEARCH_CYCLES - 1] = 1'b1;
            extra_starts[SEARCH_CYCLES] = 1'b1;
            run_search(index, SETTLED, 1);

            // a comparator that toggles until the last three cycles of each trial
            test_name = "comparator toggling before its window";
            run_search(index, TOGGLING, 1);

            // reset in the middle of a search, then a clean search
            test_name = "reset during a search";
            reset_during_search(index, 50 + (SEARCH_CYCLES - 100) * index / case_count);
            test_name = "search after a reset";
            run_search(index, SETTLED, 0);
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
