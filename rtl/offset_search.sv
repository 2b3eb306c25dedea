`timescale 1ns / 1ps
`default_nettype none

module offset_search #(
    parameter int SETTLE = 8,
    parameter int WAKE = 14
) (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       en,
    input  wire logic       cmp,
    output logic      [5:0] code,
    output logic            done,
    output wire logic       comp_clk
);

  localparam int COUNT_WIDTH = $clog2(SETTLE + 1);
  localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(SETTLE);
  localparam int WAKE_WIDTH = $clog2(WAKE + 1);
  localparam logic [WAKE_WIDTH-1:0] WAKE_LAST = WAKE_WIDTH'(WAKE);

  logic       reset_n;
  logic [1:0] reset_sync_n;
  logic       rst_sync_n;
  logic       gate;
  wire logic  search_clk;

  logic [WAKE_WIDTH-1:0]  wake;
  logic [5:0]             trial;
  logic [COUNT_WIDTH-1:0] count;

  // reset synchroniser, on the free-running clock
  assign reset_n = rst_n & en;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      reset_sync_n <= 2'b00;
    end else begin
      reset_sync_n <= {reset_sync_n[0], 1'b1};
    end
  end

  assign rst_sync_n = reset_sync_n[1];

  // The kit's clock gate is instantiated rather than inferred, so that synthesis keeps its
  // latch and the flow checks the enable against the clock. comp_clk carries the same gated
  // clock to the lane's comparator.
  assign gate = rst_sync_n & ~done;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(gate),
      .GCLK(search_clk)
  );

  assign comp_clk = search_clk;

  // wake-up wait for the lane's bias
  always_ff @(posedge search_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      wake <= '0;
    end else if (wake != WAKE_LAST) begin
      wake <= wake + 1'b1;
    end
  end

  // successive approximation, one bit every SETTLE + 1 clocks
  always_ff @(posedge search_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      trial <= 6'b100000;
      count <= '0;
      code  <= '0;
      done  <= 1'b0;
    end else if (wake == WAKE_LAST && !done) begin
      if (count == '0) begin
        code  <= code | trial;
        count <= count + 1'b1;
      end else if (count == COUNT_LAST) begin
        if (!cmp) begin
          code <= code & ~trial;
        end
        trial <= trial >> 1;
        count <= '0;
        done  <= trial[0];
      end else begin
        count <= count + 1'b1;
      end
    end
  end

endmodule

`default_nettype wire
