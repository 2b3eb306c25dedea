# Lane model

`model/dhow_lane_model.sv` is a real-number SystemVerilog model of the lane. It instantiates the
same `rtl/offset_search.sv` that runs inside ngspice in the lane bench, so the model calibrates
as the transistors do. Currents are in A, voltages in V and times in s; the simulator's time unit
is 1 ns. Below the TIA every signal is the differential one. The TIA inverts and the post
amplifier takes it on its inverting input, so both are taken with a positive gain here.

## Equations

Each block is advanced by the trapezoidal rule at a fixed step `DT_NS`, so a pole of time
constant tau with input x and output y becomes y = k y + g (x + x_last), with
k = (tau - DT/2) / (tau + DT/2) and g = (DT/2) / (tau + DT/2).

| Block | Equation | Parameters |
|---|---|---|
| Input | i = iph - i_dac + i_noise | |
| TIA | v'' + 2 zeta w_n v' + w_n^2 v = w_n^2 R_F i | `R_F`, `F_N`, `ZETA` |
| Dummy path | tau v_ref' = v_dummy - v_ref + c tau v_tia', with v_dummy = R_F I_PATH | `TAU_REF`, `COUPLING_REF`, `I_PATH` |
| Post amplifier | tau v_pa' = A_PA (v_tia - v_ref) - v_pa | `A_PA`, `F_PA` |
| Limiter stage k | tau v_k' = V_k tanh(A_k (v_(k-1) + v_os) / V_k) - v_k | `A_LA1..3`, `F_LA1..3`, `V_LA1..3`, `V_OS_LA1`, `V_OS_LA3` |
| Comparator | two poles on the first stage's output; cmp = (v_filter > V_OS_CMP) at the falling clock edge | `TAU_CMP1`, `TAU_CMP2`, `V_OS_CMP` |
| DAC | i_dac = sum of code[k] I_BITk, plus I_HALF while done is high | `I_BIT0..5`, `I_HALF` |
| dout | dout = (v_3 > 0) | |

The dummy TIA carries no signal, so the model holds its output at the level where the main TIA's
output meets it, which puts the whole path's balance at `I_PATH`. The reference node is not
quiet, though: the post amplifier's pair couples about 6 % of the main TIA's output into it
above the filter's corner of about 5 MHz, which lowers the transimpedance by that much between
10 and 300 MHz. Leaving this out made the model's bandwidth 5 % low at tt.

The stage offsets are lumped in two places: `V_OS_LA1` at the first stage's input, set so that
the first stage balances at the photocurrent where the transistors' first stage does, and
`V_OS_LA3` at the last stage's input, set likewise for the last stage.

## Noise

ngspice's devices are silent in a transient, so the model's noise is an estimate from `.noise`.
The input-referred density is the output noise of the lane's `.noise` run over its
transimpedance at each frequency, and it is fitted from 10 MHz to 1 GHz with a white part and a
part rising as f^2. Both are seeded Gaussian currents (`$dist_normal`): the white part has a
variance of S_WHITE / (2 DT) a step, and the f^2 part is a difference of white noise over DT.
Below 10 MHz the transistors' noise rises as flicker noise, about 8 % of the integrated power at
tt; the model leaves it out, because a record of a few microseconds cannot show it anyway.

## Parameters

Every command bench that uses the model first runs `benches/model_blocks.sp` in its own run
folder, on the header and cells that signoff gives it for the corner and mismatch sample, with the
extracted core. One ngspice process holds one draw, and in it:

| Run | Gives |
|---|---|
| ac at code 24 and a 6 uA average | the TIA's response (R_F at 1 MHz, then the second-order section closest to it from 10 MHz to its -6 dB point), the post amplifier's gain and -3 dB pole, the reference node's share of the main output |
| ac from the dummy's input | the reference filter's corner |
| `.noise` at that point | the input-referred noise density and `in_rms_na` |
| eight operating points | the DAC's bit and half-cell currents into the TIA input (an ammeter between the DAC and the input) |
| operating points at code 0 | the balance of the post amplifier, the first and the last limiter stage, by secant steps and bisection; the last is `offset_before_ua` |
| ac about that balance | each limiter stage's gain and pole, the comparator filter's two poles |
| two operating points 3 uA to either side | each stage's limited swing |
| nine short transients | a clocked bisection of the lane's own comparator through the first stage: one decision a step on the falling clock edge, the comparator's offset being the first stage's output where it trips (`comp_offset_mv`) |
| operating points | the search at dc on the first stage and the threshold left at dout, as before (`code_dc`, `offset_after_dc_ua`) |

`model/lane.py` fits the parameters, writes them with the bench's settings into
`lane_bench.svh` in the run folder, and runs `model/dhow_lane_bench.sv` in Icarus or Verilator.
Nothing is kept between benches or runs.

## Benches

| Bench | Command | What the model does | Figures |
|---|---|---|---|
| `model_check` | `python3 -m model.check` | a 0.1 uA step at the balance point (10 ps steps) and 2 us of noise alone (20 ps steps), in Icarus; it also runs `benches/ac.sp` itself | `bw_error_pct` (magnitude, before any worst corner is chosen), `noise_error_pct` |
| `offset` | `python3 -m model.offset` | the search on 1010 at 1 and 11 uA without noise (50 ps steps), then dout's threshold on a ramp of 2 uA in 1 us, in Icarus | `offset_after_model_ua`; `offset_after_ua` is the larger of it and `offset_after_dc_ua` |
| `eye_long` | `python3 -m model.eye_long` | the search and then PRBS-15 (x^15 + x^14 + 1) at 1 uA peak-to-peak about 6 uA, with noise, 20 ps steps, in Verilator | `q` and its levels, `cpu_s_per_bit` |

The eye file holds the post amplifier's output at 20 phases of every bit. `eye/q_factor.py`
groups the samples by the bit sent, for lags of 0 to 4 bits, and reports the largest
Q = |mean_one - mean_zero| / (sigma_one + sigma_zero) over lag and phase, skipping the first 16
bits. Q is taken at the post amplifier's output because the limiter after it is no longer linear.
`cpu_s_per_bit` is the CPU time of the Verilator run alone (its build takes about 20 s more)
over the bits it simulates, the training included.

## Agreement with the transistors

Figures from the clean-clone run named in the README's results.

| Corner | Bandwidth, transistors | Bandwidth, model | Error | Noise, `.noise` | Noise, model | Error | Q | Code |
|---|---|---|---|---|---|---|---|---|
