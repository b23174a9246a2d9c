// The code search with the fine decoder on its fine code, as hardened beside the oscillator.
module haltank_logic #(
    parameter int WINDOW = 1024         // reference cycles a count window
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        lo_div16,
    input  logic        start,
    input  logic        fine_only,
    input  logic [16:0] target,
    input  logic        load,
    input  logic [6:0]  coarse_in,
    input  logic [6:0]  fine_in,
    output logic [6:0]  coarse,
    output logic [6:0]  fine,
    output logic [14:0] segment,    // fine bank's thermometer segments
    output logic        busy,
    output logic        done,
    output logic        no_lo,
    output logic        above_range,
    output logic        below_range,
    output logic [16:0] count
);

    code_search #(.WINDOW(WINDOW)) search (.*);

    fine_decoder decoder (.code(fine[6:3]), .segment(segment));

endmodule
