// Successive-approximation search for the LNA bias trim code. It finds the first
// code whose reading lies at or below its target, from one comparator bit that is
// high while the reading at the trial code lies above the target. Each trial puts
// the found bits, a 0 at the bit under test and 1s below it on the trim pins, waits
// a fixed count for the bias to settle, and sets the bit when the comparator is
// still high there. A start while the search runs is ignored. The comparator
// passes a two-flop synchroniser and is read on the last settle cycle alone, so
// it must hold its level over the last three cycles of each trial.
module trim_search #(
    parameter int SETTLE_CYCLES = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    output logic [3:0] trim,
    output logic       done
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam logic [3:0] RESET_CODE = 4'd8;

    typedef enum logic [1:0] {IDLE, SETTLE, HOLD} state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [3:0]             found;
    logic [3:0]             bit_under_test;
    logic                   above_meta, above_sync;

    // comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above_meta <= 1'b0;
            above_sync <= 1'b0;
        end else begin
            above_meta <= above;
            above_sync <= above_meta;
        end
    end

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            found          <= '0;
            bit_under_test <= '0;
            trim           <= RESET_CODE;
            done           <= 1'b0;
        end else begin
            case (state)
                IDLE, HOLD: begin
                    if (start) begin
                        state          <= SETTLE;
                        count          <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
                        found          <= '0;
                        bit_under_test <= 4'b1000;
                        trim           <= 4'b0111;
                        done           <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else if (bit_under_test == 4'b0001) begin
                        state <= HOLD;
                        trim  <= above_sync ? (found | 4'b0001) : found;
                        done  <= 1'b1;
                    end else begin
                        // next trial: keep or drop this bit, 0 at the next bit and 1s below it
                        found          <= above_sync ? (found | bit_under_test) : found;
                        trim           <= (above_sync ? (found | bit_under_test) : found)
                                          | ((bit_under_test >> 1) - 1'b1);
                        bit_under_test <= bit_under_test >> 1;
                        count          <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
