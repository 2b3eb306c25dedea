`timescale 1ns / 1ps
`default_nettype none

module logic_bench;

  localparam real DT_NS = 0.1;
  localparam real PERIOD_NS = 50.0;
  localparam real UI_NS = 2.0;
  localparam real EDGE_NS = 0.15;
  localparam int  CASES = 15;

  // two synchroniser edges, the wake-up wait, then six bits of SETTLE + 1 clocks
  localparam int  SETTLE = 8;
  localparam int  WAKE = 14;
  localparam int  FIRST_TRIAL_EDGE = 2 + WAKE + 1;
  localparam int  DONE_EDGE = 2 + WAKE + 6 * (SETTLE + 1);
  localparam real DONE_BOUND_NS = 3500.0;

  // dac bits a few hundredths of an lsb off their binary weights, as in a mismatched dac
  localparam real I_BIT5 = 7.842e-6;
  localparam real I_BIT4 = 3.929e-6;
  localparam real I_BIT3 = 1.957e-6;
  localparam real I_BIT2 = 0.984e-6;
  localparam real I_BIT1 = 0.489e-6;
  localparam real I_BIT0 = 0.246e-6;

  function automatic real dac(int code, real b5, real b4, real b3, real b2, real b1, real b0);
    return (code[5] ? b5 : 0.0) + (code[4] ? b4 : 0.0) + (code[3] ? b3 : 0.0)
         + (code[2] ? b2 : 0.0) + (code[1] ? b1 : 0.0) + (code[0] ? b0 : 0.0);
  endfunction

  // the search's outcome, bit by bit: a bit is kept where the average exceeds the dac with it
  function automatic int search(real target, real b5, real b4, real b3, real b2, real b1, real b0);
    int code;
    code = 0;
    for (int b = 5; b >= 0; b--)
      if (dac(code | (1 << b), b5, b4, b3, b2, b1, b0) < target) code = code | (1 << b);
    return code;
  endfunction

  // cases: the dac step, the side of it (half an lsb above or below), the light's average and
  // swing; the path offset puts the step's half-lsb point at that average
  function automatic int case_step(int k);
    case (k)
      0: return 0;
      1, 2: return 8;
      3, 4: return 21;
      5, 6: return 25;
      7, 8: return 42;
      9, 10: return 55;
      11: return 63;
      12: return 33;
      13: return 30;
      default: return 47;
    endcase
  endfunction

  function automatic int case_side(int k);
    case (k)
      1, 3, 5, 7, 9, 13: return -1;
      default: return 1;
    endcase
  endfunction

  function automatic real case_average(int k);
    case (k)
      0: return 1.5e-6;
      1: return 2.0e-6;
      2: return 2.5e-6;
      3, 4, 5, 6: return 6.0e-6;
      7, 8: return 10.0e-6;
      9, 10: return 12.0e-6;
      11: return 14.0e-6;
      12: return 8.0e-6;
      13: return 6.0e-6;
      default: return 10.0e-6;
    endcase
  endfunction

  function automatic real case_swing(int k);
    case (k)
      0: return 1.0e-6;
      1: return 2.0e-6;
      2: return 3.0e-6;
      3, 4, 5, 6: return 10.0e-6;
      11, 12: return 4.0e-6;
      default: return 2.0e-6;
    endcase
  endfunction

  `include "benches/light.svh"

  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  // The synchroniser's reset is level-sensitive in silicon, but Icarus misses the edge at time 0,
  // so the clock gate's enable is unknown until the first rising edge and its latch passes it on
  // the first falling one. comp_clk is watched from then on.
  bit gate_open = 1'b0;
  initial @(negedge clk) gate_open = 1'b1;

  int failures = 0;
  int finished = 0;
  logic [7:0] unknown = '0;

  task automatic fail(int k, string what);
    failures++;
    $display("case %0d FAILED: %s", k, what);
  endtask

  for (genvar k = 0; k < CASES; k++) begin : cases
    localparam int  STEP = case_step(k);
    localparam real LSB = dac(63, I_BIT5, I_BIT4, I_BIT3, I_BIT2, I_BIT1, I_BIT0) / 63;
    localparam real TARGET = dac(STEP, I_BIT5, I_BIT4, I_BIT3, I_BIT2, I_BIT1, I_BIT0)
                           + case_side(k) * LSB / 2;
    localparam real AVERAGE = case_average(k);
    localparam real SWING = case_swing(k);

    // Released 1 to 45 ns after a rising edge. One case is reset in mid-search by rst_n and one
    // by en, one is held by en until well after rst_n, and one is powered down after done and
    // woken again.
    localparam real RELEASE_NS = 76.0 + 4.0 * (k % 12);
    localparam bit  RESET_MID = k == 6;
    localparam bit  EN_MID = k == 13;
    localparam bit  EN_LATE = k == 12;
    localparam bit  EN_AGAIN = k == 14;
    localparam real EN_RISE_NS = 1503.0;

    logic rst_n = 1'b0;
    logic en = !EN_LATE;
    logic dout, cmp, done;
    logic [5:0] code;
    real iph = AVERAGE;
    bit watching = 1'b1;
    bit reset_failed = 1'b0;
    bit still_failed = 1'b0;
    int comp_edges = 0;

    dhow_lane_model #(
        .DT_NS (DT_NS),
        .I_PATH(AVERAGE - TARGET),
        .I_BIT5(I_BIT5),
        .I_BIT4(I_BIT4),
        .I_BIT3(I_BIT3),
        .I_BIT2(I_BIT2),
        .I_BIT1(I_BIT1),
        .I_BIT0(I_BIT0),
        .SETTLE(SETTLE)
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

    always #(DT_NS) iph = light($realtime, AVERAGE, SWING);

    // reset test: no output bit unknown from the first clock edge on, and code 0 with done low
    // while rst_n or en is low
    always @(clk) begin
      #1;
      if (watching) begin
        for (int b = 0; b < 6; b++) if (code[b] !== 1'b0 && code[b] !== 1'b1) unknown[b] = 1'b1;
        if (done !== 1'b0 && done !== 1'b1) unknown[6] = 1'b1;
        if (gate_open && lane.comp_clk !== 1'b0 && lane.comp_clk !== 1'b1) unknown[7] = 1'b1;
        if ((!rst_n || !en) && (code !== 6'd0 || done !== 1'b0) && !reset_failed) begin
          reset_failed = 1'b1;
          fail(k, $sformatf("code %b and done %b at %.1f ns with rst_n %b and en %b", code, done,
                            $realtime, rst_n, en));
        end
      end
    end

    // the comparator's clock stands still in reset, while en is low and after done
    always @(posedge lane.comp_clk) begin
      if (gate_open) comp_edges++;
      if (gate_open && watching && (!rst_n || !en || done) && !still_failed) begin
        still_failed = 1'b1;
        fail(k, $sformatf("comp_clk rose at %.1f ns with rst_n %b, en %b and done %b", $realtime,
                          rst_n, en, done));
      end
    end

    initial begin
      int expected, edges, early, first;
      bit held;
      real released, took;

      // the lane model's own bit currents give the expected code
      expected = search(AVERAGE - lane.I_PATH, lane.I_BIT5, lane.I_BIT4, lane.I_BIT3,
                        lane.I_BIT2, lane.I_BIT1, lane.I_BIT0);
      if (expected != (case_side(k) > 0 ? STEP : STEP - 1))
        fail(k, $sformatf("the case expects code %0d, not the step it was built on", expected));

      #(RELEASE_NS);
      rst_n = 1'b1;
      released = $realtime;

      if (EN_LATE) begin
        #(EN_RISE_NS - RELEASE_NS);
        if (comp_edges != 0) fail(k, $sformatf("comp_clk rose %0d times with en low", comp_edges));
        en = 1'b1;
        released = $realtime;
      end

      if (RESET_MID || EN_MID) begin
        #(1300.0);
        if (RESET_MID) rst_n = 1'b0;
        else en = 1'b0;
        #(0.5);
        if (code !== 6'd0 || done !== 1'b0)
          fail(k, $sformatf("code %b and done %b 0.5 ns after %s fell", code, done,
                            RESET_MID ? "rst_n" : "en"));
        #(199.5);
        rst_n = 1'b1;
        en = 1'b1;
        released = $realtime;
      end

      for (int run = 0; run < (EN_AGAIN ? 2 : 1); run++) begin
        if (run > 0) begin
          en = 1'b0;
          #(0.5);
          if (code !== 6'd0 || done !== 1'b0)
            fail(k, $sformatf("code %b and done %b 0.5 ns after en fell", code, done));
          #(499.5);
          en = 1'b1;
          released = $realtime;
        end
        comp_edges = 0;

        // the first trial after the wake-up wait, and done on exactly the DONE_EDGE-th rising
        // edge after the release
        edges = 0;
        early = 0;
        first = 0;
        while (edges < DONE_EDGE) begin
          @(posedge clk);
          edges++;
          #(0.5);
          if (code !== 6'd0 && first == 0) first = edges;
          if (done && edges < DONE_EDGE && early == 0) early = edges;
        end
        if (first < FIRST_TRIAL_EDGE)
          fail(k, $sformatf("first trial on rising edge %0d, inside the wake-up wait", first));
        if (early > 0) fail(k, $sformatf("done high from rising edge %0d", early));
        took = $realtime - 0.5 - released;
        if (done !== 1'b1) fail(k, $sformatf("done low after rising edge %0d", edges));
        if (took > DONE_BOUND_NS) fail(k, $sformatf("done %.1f ns after the release", took));
        if (code !== expected) fail(k, $sformatf("code %0d, expected %0d", code, expected));
        if (comp_edges != DONE_EDGE - 2)
          fail(k, $sformatf("comp_clk rose %0d times up to done, not %0d", comp_edges, DONE_EDGE - 2));
        $display("case %0d: step %0d %s, average %.3f uA, path offset %.3f uA, code %0d (expected %0d), first trial on edge %0d, done %.1f ns after the release",
                 k, STEP, case_side(k) > 0 ? "above" : "below", 1e6 * AVERAGE, 1e6 * lane.I_PATH,
                 code, expected, first, took);

        // the code is held, and the comparator's clock stays still
        held = 1'b1;
        repeat (10) begin
          @(posedge clk);
          #(0.5);
          held &= code === expected && done === 1'b1;
        end
        if (!held) fail(k, $sformatf("code %0d and done %b ten clocks later", code, done));
        if (comp_edges != DONE_EDGE - 2)
          fail(k, $sformatf("comp_clk rose %0d times after done", comp_edges - (DONE_EDGE - 2)));
      end
      watching = 1'b0;
      finished++;
    end
  end

  initial begin
    wait (finished == CASES);
    $display("cases = %0d", CASES);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

`default_nettype wire
