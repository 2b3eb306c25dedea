`timescale 1ns / 1ps
`default_nettype none

// en rising to done of woken lanes, on the lane model in Icarus. The model's analog path stays
// settled while en is low, so the figure is the logic's own wait and search.
module array_wake_bench;

  localparam real DT_NS = 0.1;
  localparam real PERIOD_NS = 50.0;
  localparam real UI_NS = 2.0;
  localparam real EDGE_NS = 0.15;
  localparam int  LANES = 8;

  localparam real AVERAGE = 6.1e-6;
  localparam real SWING = 2.0e-6;

  // the lanes share clk and rst_n, and en wakes them at phases spread over one clock period
  localparam real RELEASE_NS = 100.0;
  localparam real SLEEP_NS = 4000.0;
  localparam real WAKE_NS = 5000.3;
  localparam real TIMEOUT_NS = 10000.0;

  `include "benches/light.svh"

  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  logic rst_n = 1'b0;
  initial #(RELEASE_NS) rst_n = 1'b1;

  real iph = AVERAGE;
  always #(DT_NS) iph = light($realtime, AVERAGE, SWING);

  real wake_ns [LANES];
  int  finished = 0;

  for (genvar k = 0; k < LANES; k++) begin : lanes
    localparam real RISE_NS = WAKE_NS + k * PERIOD_NS / LANES;

    logic en = 1'b1;
    logic dout, cmp, done;
    logic [5:0] code;

    dhow_lane_model #(
        .DT_NS(DT_NS)
    ) lane (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .iph  (iph),
        .dout (dout),
        .cmp  (cmp),
        .code (code),
        .done (done)
    );

    initial begin
      int  first_code;
      real rose, since_edge;

      #(SLEEP_NS);
      if (done !== 1'b1) $fatal(1, "lane %0d: first search not done by %.1f ns", k, SLEEP_NS);
      first_code = code;
      en = 1'b0;

      #(RISE_NS - SLEEP_NS);
      en = 1'b1;
      rose = $realtime;
      since_edge = rose - PERIOD_NS / 2 - PERIOD_NS * $floor((rose - PERIOD_NS / 2) / PERIOD_NS);
      #(0.5);
      if (done !== 1'b0 || code !== 6'd0) $fatal(1, "lane %0d: not in reset after en was low", k);

      fork
        @(posedge done);
        #(TIMEOUT_NS);
      join_any
      disable fork;
      if (done !== 1'b1) $fatal(1, "lane %0d: done low %.1f ns after en rose", k, TIMEOUT_NS);
      wake_ns[k] = $realtime - rose;
      if (code !== first_code) $fatal(1, "lane %0d: code %0d after waking, %0d before", k, code, first_code);
      $display("lane %0d: en rose %.2f ns after a rising clk edge, done %.1f ns later, code %0d",
               k, since_edge, wake_ns[k], code);
      finished++;
    end
  end

  initial begin
    real worst;
    wait (finished == LANES);
    worst = 0.0;
    foreach (wake_ns[k]) if (wake_ns[k] > worst) worst = wake_ns[k];
    $display("lanes = %0d", LANES);
    $display("wake_us = %.4f", worst / 1000.0);
    $finish;
  end

endmodule

`default_nettype wire
