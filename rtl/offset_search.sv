`timescale 1ns / 1ps
`default_nettype none

module offset_search #(
    parameter int SETTLE = 8
) (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       cmp,
    output logic      [5:0] code,
    output logic            done
);

  localparam int COUNT_WIDTH = $clog2(SETTLE + 1);
  localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(SETTLE);

  logic [1:0] reset_sync_n;
  logic       rst_sync_n;

  logic [5:0]             trial;
  logic [COUNT_WIDTH-1:0] count;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync_n <= 2'b00;
    end else begin
      reset_sync_n <= {reset_sync_n[0], 1'b1};
    end
  end

  assign rst_sync_n = reset_sync_n[1];

  // successive approximation, one bit every SETTLE + 1 clocks
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      trial <= 6'b100000;
      count <= '0;
      code  <= '0;
      done  <= 1'b0;
    end else if (!done) begin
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
