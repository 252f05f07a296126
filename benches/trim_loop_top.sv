`timescale 1ns / 1ps

// The trim search as the loop bench's d_cosim instance sees it: scalar ports, inputs first.
// d_cosim needs a timescale, without which the outputs never leave 0.
module trim_loop_top #(
    parameter int SETTLE_CYCLES = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic higher,
    input  logic self_trim,
    output logic trim3,
    output logic trim2,
    output logic trim1,
    output logic trim0,
    output logic done,
    output logic auto_zero,
    output logic far_top
);

    logic [3:0] trim;

    trim_search #(.SETTLE_CYCLES(SETTLE_CYCLES)) search (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .higher    (higher),
        .self_trim (self_trim),
        .host_trim (4'd0),
        .trim      (trim),
        .done      (done),
        .auto_zero (auto_zero),
        .far_top   (far_top)
    );

    assign {trim3, trim2, trim1, trim0} = trim;

endmodule
