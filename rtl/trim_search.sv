// Successive-approximation search for the LNA bias trim code, shared with the host.
//
// Each trial first drives the far code (15 for trials 0 to 8, 0 for trials 9 to 15)
// with auto_zero high, so that the comparator stores its input there. auto_zero
// then falls while the far code stays on the pins for RELEASE_CYCLES, and only then
// does the trial code go out. higher passes a two-flop synchroniser and is read on
// the last trial cycle alone, so it must hold its level over the last three cycles
// of the trial. Against the far code at 15 a reading above the target shows as
// higher low, so the search keeps the bit under test when higher differs from
// far_top.
//
// Outside a search auto_zero stays high, so that the comparator rests in auto-zero and
// none of its storage nodes is left floating.
//
// The trim pins carry host_trim while self_trim is low and the search's own code
// while it is high. One flop holds that choice, so the pins change owner on a clock
// edge. The search acts on self_trim as sampled by the same edge: with self_trim
// low a start is ignored and a running search stops and returns to code 8.
module trim_search #(
    parameter int SETTLE_CYCLES  = 20,
    parameter int RELEASE_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       self_trim,
    input  logic [3:0] host_trim,
    input  logic       higher,
    output logic [3:0] trim,
    output logic       auto_zero,
    output logic       far_top,
    output logic       done
);

    localparam int LONGEST     = SETTLE_CYCLES > RELEASE_CYCLES ? SETTLE_CYCLES : RELEASE_CYCLES;
    localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
    localparam logic [3:0] RESET_CODE = 4'd8;
    localparam logic [3:0] FIRST_TRIAL = 4'b0111;
    localparam logic [3:0] LAST_TOP_TRIAL = 4'd8;

    typedef enum logic [2:0] {IDLE, FAR, RELEASE, TRIAL, HOLD} state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [3:0]             found;
    logic [3:0]             bit_under_test;
    logic [3:0]             code;
    logic                   search_drives;
    logic                   higher_meta, higher_sync;
    logic                   above;
    logic [3:0]             kept;
    logic [3:0]             next_trial;

    // Trials 0 to 8 read the tap against code 15, trials 9 to 15 the target against code 0
    function automatic logic reads_top(input logic [3:0] trial);
        reads_top = trial <= LAST_TOP_TRIAL;
    endfunction

    function automatic logic [3:0] far_code(input logic [3:0] trial);
        far_code = reads_top(trial) ? 4'd15 : 4'd0;
    endfunction

    // pin owner
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            search_drives <= 1'b1;
        else
            search_drives <= self_trim;
    end

    assign trim = search_drives ? code : host_trim;

    // comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            higher_meta <= 1'b0;
            higher_sync <= 1'b0;
        end else begin
            higher_meta <= higher;
            higher_sync <= higher_meta;
        end
    end

    // decision at the end of a trial
    assign above      = higher_sync ^ far_top;
    assign kept       = above ? (found | bit_under_test) : found;
    assign next_trial = kept | ((bit_under_test >> 1) - 1'b1);

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            found          <= '0;
            bit_under_test <= '0;
            code           <= RESET_CODE;
            auto_zero      <= 1'b1;
            far_top        <= 1'b0;
            done           <= 1'b0;
        end else if (!self_trim) begin
            if (state != IDLE && state != HOLD) begin
                state     <= IDLE;
                code      <= RESET_CODE;
                auto_zero <= 1'b1;
                far_top   <= 1'b0;
            end
        end else begin
            case (state)
                IDLE, HOLD: begin
                    if (start) begin
                        state          <= FAR;
                        count          <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
                        found          <= '0;
                        bit_under_test <= 4'b1000;
                        code           <= far_code(FIRST_TRIAL);
                        auto_zero      <= 1'b1;
                        far_top        <= reads_top(FIRST_TRIAL);
                        done           <= 1'b0;
                    end
                end

                FAR: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state     <= RELEASE;
                        count     <= COUNT_WIDTH'(RELEASE_CYCLES - 1);
                        auto_zero <= 1'b0;
                    end
                end

                RELEASE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state <= TRIAL;
                        count <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
                        code  <= found | (bit_under_test - 1'b1);
                    end
                end

                TRIAL: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (bit_under_test == 4'b0001) begin
                        state     <= HOLD;
                        found     <= kept;
                        code      <= kept;
                        auto_zero <= 1'b1;
                        far_top   <= 1'b0;
                        done      <= 1'b1;
                    end else begin
                        state          <= FAR;
                        count          <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
                        found          <= kept;
                        bit_under_test <= bit_under_test >> 1;
                        code           <= far_code(next_trial);
                        auto_zero      <= 1'b1;
                        far_top        <= reads_top(next_trial);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
