`timescale 1ns / 1ps
`default_nettype none

// one offset_search a lane, so that a bench of several lanes runs their logic in one Icarus
// process, which can hold only one design
module search_array #(
    parameter int LANES = 32
) (
    input  wire logic [LANES-1:0]   clk,
    input  wire logic [LANES-1:0]   rst_n,
    input  wire logic [LANES-1:0]   en,
    input  wire logic [LANES-1:0]   cmp,
    output logic      [6*LANES-1:0] code,
    output logic      [LANES-1:0]   done,
    output logic      [LANES-1:0]   comp_clk
);

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    offset_search search (
        .clk     (clk[lane]),
        .rst_n   (rst_n[lane]),
        .en      (en[lane]),
        .cmp     (cmp[lane]),
        .code    (code[6*lane+:6]),
        .done    (done[lane]),
        .comp_clk(comp_clk[lane])
    );
  end

endmodule

`default_nettype wire
