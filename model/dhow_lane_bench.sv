`timescale 1ns / 1ps
`default_nettype none

// lane_bench.svh is written into each run folder by model/lane.py: the model's parameters as
// `LANE_PARAMETERS, MODE ("step", "noise", "search" or "prbs") and the light
module dhow_lane_bench;

`include "lane_bench.svh"

  localparam real UI_NS = 2.0;
  localparam real EDGE_NS = 0.15;
  localparam real SWITCH_NS = 3700.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  real iph;
  logic dout, cmp, done;
  logic [5:0] code;

  dhow_lane_model #(`LANE_PARAMETERS) lane (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .iph  (iph),
      .dout (dout),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  // 20 MHz, first rising edge at 25 ns
  always #25 clk = ~clk;

  // light of one bit, a linear edge of EDGE_NS from the bit boundary
  function automatic real level(logic bit_value);
    return bit_value ? AVERAGE + SWING / 2 : AVERAGE - SWING / 2;
  endfunction

  task automatic send(logic bit_now, logic bit_last);
    real start, elapsed;
    start = $realtime;
    elapsed = 0.0;
    while (elapsed < UI_NS - DT_BENCH_NS / 2) begin
      if (elapsed < EDGE_NS)
        iph = level(bit_last) + (level(bit_now) - level(bit_last)) * elapsed / EDGE_NS;
      else
        iph = level(bit_now);
      #(DT_BENCH_NS);
      elapsed = $realtime - start;
    end
  endtask

  initial begin
    if (MODE == "step") run_step();
    else if (MODE == "noise") run_noise();
    else if (MODE == "search") run_search();
    else if (MODE == "prbs") run_prbs();
    else $fatal(1, "unknown MODE");
    $finish;
  end

  // step of STEP_A from the balance point, the post amplifier's output at every model step
  task automatic run_step();
    integer file;
    iph = I_BALANCE;
    #(20.0);
    file = $fopen(STEP_FILE, "w");
    iph = I_BALANCE + STEP_A;
    repeat (STEP_POINTS) begin
      $fwrite(file, "%.9e\n", lane.v_pa);
      #(DT_BENCH_NS);
    end
    $fclose(file);
    $display("step_points = %0d", STEP_POINTS);
  endtask

  // post amplifier's output at the balance point, noise alone, at every model step
  task automatic run_noise();
    integer file;
    iph = I_BALANCE;
    #(100.0);
    file = $fopen(NOISE_FILE, "w");
    repeat (NOISE_POINTS) begin
      #(DT_BENCH_NS);
      $fwrite(file, "%.9e\n", lane.v_pa);
    end
    $fclose(file);
    $display("noise_points = %0d", NOISE_POINTS);
  endtask

  // 1010 from the start, rst_n released at 100 ns, the search done by the switch
  task automatic train();
    logic bit_last;
    bit_last = 1'b0;
    fork
      #(100.0) rst_n = 1'b1;
    join_none
    while ($realtime < SWITCH_NS - UI_NS / 2) begin
      send(!bit_last, bit_last);
      bit_last = !bit_last;
    end
    if (!done) $fatal(1, "search not done at the switch");
    $display("code_model = %0d", code);
  endtask

  // search on 1010, then the light held and ramped to find dout's threshold
  task automatic run_search();
    real start;
    train();
    iph = AVERAGE - RAMP_SPAN_A / 2;
    #(50.0);
    if (dout) $fatal(1, "dout already high at the ramp's start");
    start = $realtime;
    while (!dout && $realtime < start + RAMP_NS) begin
      #(DT_BENCH_NS);
      iph = AVERAGE - RAMP_SPAN_A / 2 + RAMP_SPAN_A * ($realtime - start) / RAMP_NS;
    end
    if (!dout) $fatal(1, "dout never rose on the ramp");
    $display("threshold_model_a = %.9e", iph);
  endtask

  // search on 1010, then PRBS-15, the post amplifier's output at PHASES points a bit
  task automatic run_prbs();
    integer file, phase;
    logic [14:0] state;
    logic bit_now, bit_last;
    train();
    file = $fopen(EYE_FILE, "w");
    $fwrite(file, "# ui_ps 2000 phases %0d bits %0d\n", PHASES, PRBS_BITS);
    state = 15'h7FFF;
    bit_last = 1'b0;
    repeat (PRBS_BITS) begin
      bit_now = state[14] ^ state[13];
      state = {state[13:0], bit_now};
      $fwrite(file, "%0d", bit_now);
      fork
        send(bit_now, bit_last);
        for (phase = 0; phase < PHASES; phase++) begin
          $fwrite(file, " %.6e", lane.v_pa);
          #(UI_NS / PHASES);
        end
      join
      $fwrite(file, "\n");
      bit_last = bit_now;
    end
    $fclose(file);
  endtask

endmodule

`default_nettype wire
