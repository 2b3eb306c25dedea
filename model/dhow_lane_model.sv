`timescale 1ns / 1ps
`default_nettype none

// Real-number model of one receive lane. Currents in A, voltages in V, times in s; the
// simulator's time unit is ns. From the post amplifier on, signals are the differential ones.
// ngspice's devices are silent in a transient, so the input noise here is an estimate from the
// lane's .noise result, fitted by model/lane.py. en reaches the logic alone, and the model's
// analog path stays settled while it is low.
module dhow_lane_model #(
    parameter real DT_NS = 0.01,

    // tia: second-order section
    parameter real R_F    = 140e3,
    parameter real F_N    = 700e6,
    parameter real ZETA   = 0.71,
    parameter real I_PATH = 0.0,     // photocurrent at which main and dummy outputs agree

    // dummy path: rc filter on the dummy tia's output; the post amplifier's pair couples a
    // share of the main output into it above the filter's corner
    parameter real TAU_REF      = 30e-9,
    parameter real COUPLING_REF = 0.0,

    // post amplifier: gain and one pole
    parameter real A_PA = 1.0,
    parameter real F_PA = 1e9,

    // limiter stages: gain, pole, limited swing (peak, differential), input offset
    parameter real A_LA1 = 4.0,
    parameter real A_LA2 = 4.0,
    parameter real A_LA3 = 4.0,
    parameter real F_LA1 = 1e9,
    parameter real F_LA2 = 1e9,
    parameter real F_LA3 = 1e9,
    parameter real V_LA1 = 0.8,
    parameter real V_LA2 = 1.2,
    parameter real V_LA3 = 1.4,
    parameter real V_OS_LA1 = 0.0,
    parameter real V_OS_LA3 = 0.0,

    // comparator: two rc sections a side, input offset
    parameter real TAU_CMP1 = 20e-9,
    parameter real TAU_CMP2 = 20e-9,
    parameter real V_OS_CMP = 0.0,

    // dac: one current per bit and the half-lsb cell
    parameter real I_BIT5 = 8e-6,
    parameter real I_BIT4 = 4e-6,
    parameter real I_BIT3 = 2e-6,
    parameter real I_BIT2 = 1e-6,
    parameter real I_BIT1 = 0.5e-6,
    parameter real I_BIT0 = 0.25e-6,
    parameter real I_HALF = 0.125e-6,

    // input noise: white part and the part rising as f^2, one-sided densities
    parameter real S_WHITE = 0.0,    // A^2/Hz
    parameter real S_SLOPE = 0.0,    // A^2/Hz^3
    parameter int  SEED    = 1,

    parameter int SETTLE = 8
) (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       en,
    input  var real         iph,
    output logic            dout,
    output logic            cmp,
    output logic      [5:0] code,
    output logic            done
);

  localparam real PI = 3.14159265358979;
  localparam real DT = DT_NS * 1e-9;

  // trapezoidal steps: a pole of time constant tau is y = k y + g (x + x_last)
  function automatic real keep(real tau);
    return (tau - DT / 2) / (tau + DT / 2);
  endfunction

  function automatic real gain(real tau);
    return DT / 2 / (tau + DT / 2);
  endfunction

  localparam real W_N = 2 * PI * F_N;
  localparam real A_T = DT / 2 * 2 * ZETA * W_N;
  localparam real B_T = DT / 2 * DT / 2 * W_N * W_N;

  localparam real K_REF  = keep(TAU_REF);
  localparam real G_REF  = gain(TAU_REF);
  localparam real K_PA   = keep(1 / (2 * PI * F_PA));
  localparam real G_PA   = gain(1 / (2 * PI * F_PA));
  localparam real K_LA1  = keep(1 / (2 * PI * F_LA1));
  localparam real G_LA1  = gain(1 / (2 * PI * F_LA1));
  localparam real K_LA2  = keep(1 / (2 * PI * F_LA2));
  localparam real G_LA2  = gain(1 / (2 * PI * F_LA2));
  localparam real K_LA3  = keep(1 / (2 * PI * F_LA3));
  localparam real G_LA3  = gain(1 / (2 * PI * F_LA3));
  localparam real K_CMP1 = keep(TAU_CMP1);
  localparam real G_CMP1 = gain(TAU_CMP1);
  localparam real K_CMP2 = keep(TAU_CMP2);
  localparam real G_CMP2 = gain(TAU_CMP2);

  // white noise of density S has a variance S / (2 DT) a step; the f^2 part is a
  // difference of white noise over DT
  localparam real SIGMA_WHITE = $sqrt(S_WHITE / (2 * DT));
  localparam real SIGMA_SLOPE = $sqrt(S_SLOPE / (8 * PI * PI * DT)) / DT;
  localparam bit  NOISE = S_WHITE > 0 || S_SLOPE > 0;

  real i_dac, i_in, i_in_last;
  real v_tia, v_tia_last, dv_tia, dv_tia_last;
  real v_dummy, v_ref, v_ref_in_last;
  real x_pa, x_pa_last, v_pa;
  real x_la1, x_la1_last, v_la1, v_la1_last;
  real x_la2, x_la2_last, v_la2;
  real x_la3, x_la3_last, v_la3;
  real v_cmp1, v_cmp1_last, v_cmp2;
  real noise_white, noise_slope, noise_slope_last;
  logic comp_clk;
  // the seed is read and written by $dist_normal, which lint does not count as a use
  /* verilator lint_off UNUSEDSIGNAL */
  integer random_seed;
  /* verilator lint_on UNUSEDSIGNAL */

  offset_search #(
      .SETTLE(SETTLE)
  ) search (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .cmp     (cmp),
      .code    (code),
      .done    (done),
      .comp_clk(comp_clk)
  );

  initial begin
    random_seed = SEED;
    noise_white = 0.0;
    noise_slope = 0.0;
    i_in_last = 0.0;
    v_tia = 0.0;
    v_tia_last = 0.0;
    dv_tia = 0.0;
    dv_tia_last = 0.0;
    v_dummy = R_F * I_PATH;
    v_ref = v_dummy;
    v_ref_in_last = v_dummy;
    x_pa_last = 0.0;
    v_pa = 0.0;
    x_la1_last = 0.0;
    v_la1 = 0.0;
    v_la1_last = 0.0;
    x_la2_last = 0.0;
    v_la2 = 0.0;
    x_la3_last = 0.0;
    v_la3 = 0.0;
    v_cmp1 = 0.0;
    v_cmp1_last = 0.0;
    v_cmp2 = 0.0;
    noise_slope_last = 0.0;
    // the comparator's latch powers up in either state
    cmp = 1'bx;
    dout = 1'b0;
  end

  // dac
  always_comb begin
    i_dac = (code[5] ? I_BIT5 : 0.0) + (code[4] ? I_BIT4 : 0.0) + (code[3] ? I_BIT3 : 0.0)
          + (code[2] ? I_BIT2 : 0.0) + (code[1] ? I_BIT1 : 0.0) + (code[0] ? I_BIT0 : 0.0)
          + (done ? I_HALF : 0.0);
  end

  always #(DT_NS) begin
    // input noise, gaussian in steps of a millionth of its sigma
    if (NOISE) begin
      noise_white = SIGMA_WHITE * 1e-6 * $dist_normal(random_seed, 0, 1000000);
      noise_slope = SIGMA_SLOPE * 1e-6 * $dist_normal(random_seed, 0, 1000000);
    end
    i_in = iph - i_dac + noise_white + noise_slope - noise_slope_last;
    noise_slope_last = noise_slope;

    // tia: v'' + 2 zeta w_n v' + w_n^2 v = w_n^2 R_F i
    dv_tia_last = dv_tia;
    dv_tia = (dv_tia * (1 - A_T - B_T) - 4 * B_T / DT * v_tia
              + 2 * B_T / DT * R_F * (i_in + i_in_last)) / (1 + A_T + B_T);
    v_tia_last = v_tia;
    v_tia = v_tia + DT / 2 * (dv_tia + dv_tia_last);
    i_in_last = i_in;

    // dummy path: tau v_ref' = v_dummy - v_ref + coupling tau v_tia'
    v_ref = K_REF * v_ref + G_REF * (v_dummy + v_ref_in_last)
          + COUPLING_REF * TAU_REF / (TAU_REF + DT / 2) * (v_tia - v_tia_last);
    v_ref_in_last = v_dummy;

    // post amplifier
    x_pa = A_PA * (v_tia - v_ref);
    v_pa = K_PA * v_pa + G_PA * (x_pa + x_pa_last);
    x_pa_last = x_pa;

    // limiter: tanh of the stage's swing, then its pole
    v_la1_last = v_la1;
    x_la1 = V_LA1 * $tanh(A_LA1 * (v_pa + V_OS_LA1) / V_LA1);
    v_la1 = K_LA1 * v_la1 + G_LA1 * (x_la1 + x_la1_last);
    x_la1_last = x_la1;
    x_la2 = V_LA2 * $tanh(A_LA2 * v_la1 / V_LA2);
    v_la2 = K_LA2 * v_la2 + G_LA2 * (x_la2 + x_la2_last);
    x_la2_last = x_la2;
    x_la3 = V_LA3 * $tanh(A_LA3 * (v_la2 + V_OS_LA3) / V_LA3);
    v_la3 = K_LA3 * v_la3 + G_LA3 * (x_la3 + x_la3_last);
    x_la3_last = x_la3;
    dout = v_la3 > 0;

    // comparator filter on the first stage
    v_cmp1_last = v_cmp1;
    v_cmp1 = K_CMP1 * v_cmp1 + G_CMP1 * (v_la1 + v_la1_last);
    v_cmp2 = K_CMP2 * v_cmp2 + G_CMP2 * (v_cmp1 + v_cmp1_last);
  end

  // the comparator decides on the falling edge of the logic's gated clock, the logic reads it on
  // the rising one
  always_ff @(negedge comp_clk) begin
    cmp <= v_cmp2 > V_OS_CMP;
  end

endmodule

`default_nettype wire
