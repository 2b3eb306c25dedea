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
Below 10 MHz the transistors' noise rises as flicker noise, which the model leaves out, because a
record of a few microseconds cannot show it anyway.

`model_check` compares the model's noise with the transistors' over the fitted band alone, 10 MHz
to 1 GHz, and the reference is the transistors' `.noise`:

| Figure | Taken from | Integrated over 10 MHz to 1 GHz | Referred to the input by |
|---|---|---|---|
| `in_band_transistor_na` | the output density of the block runs' `.noise` (`noise_output.txt`) | as a power law between its points, the way ngspice integrates `onoise_total` | the transistors' transimpedance at 1 MHz (`ac_path.txt`) |
| `in_band_model_na` | the model bench's record of the post amplifier's output, 100000 points at 20 ps after 100 ns at the balance point (`model_noise.txt`) | Welch estimate, Hann windows of 10000 points (200 ns) overlapping by half, linear between its 5 MHz bins | the model's transimpedance at 1 MHz, from its step response |

`noise_error_pct` is the magnitude of their difference in percent of `in_band_transistor_na`.
Both band edges fall on a bin of the model's estimate.

Over 1 kHz to 1 GHz the two would not compare like with like, because each carries power that
the other lacks. In a run of `model_check` at the five corners on commit 329a1a6, with this
comparison in the work tree and the circuit of that commit, 6.7 to 10.1 % of the transistors' power from
1 kHz to 1 GHz lies below 10 MHz as flicker noise, and the model's record holds noise up to its
Nyquist frequency of 25 GHz, where `.noise` stops at 1 GHz. At tt the model's whole record reads
43.02 nA, of which 4.60 nA rms lies below 10 MHz and 11.54 nA rms above 1 GHz, against 41.16 nA
in the band, and the transistors read 42.66 nA from 1 kHz and 40.90 nA in the band. Compared whole,
the two out-of-band parts largely cancel.

The model's band figure depends on its seed. With the parameters of that run at tt, scratch runs
in Icarus with seeds 1 to 6 gave 40.49 to 41.34 nA.

## Parameters

Every command bench that uses the model first runs `benches/model_blocks.sp` in its own run
folder, on the header and cells that signoff gives it for the corner and mismatch sample, with the
extracted core. One ngspice process holds one draw. An operating point of the lane from scratch
takes 150 to 400 iterations, so `benches/model_nodeset.sp` first finds one operating point on the
same header, and so the same draw, and its node voltages become `.nodeset` lines for the block
runs, whose operating points then take a few dozen. In the block runs:

| Run | Gives |
|---|---|
| ac at code 24 and a 6 uA average | the TIA's response (R_F at 1 MHz, then the second-order section closest to it from 10 MHz to its -6 dB point), the post amplifier's gain and -3 dB pole, the reference node's share of the main output |
| ac from the dummy's input | the reference filter's corner |
| `.noise` at that point (corners without mismatch) | the output density (`noise_output.txt`), from which the input-referred density is fitted and the band figure taken, and `in_rms_na` from 1 kHz to 1 GHz; the model's search in a mismatch sample runs without noise |
| eight operating points at a 6 uA average | the DAC's bit and half-cell currents into the TIA input, through an ammeter between the DAC and the input |
| six operating points (mismatch samples) | the search at dc, deciding on the first limiter stage (`code_dc`) |
| operating points at code 0 | the balance of the post amplifier (secant steps), of the first limiter stage (false position within 1 uA), and of the last stage (bisection, `offset_before_ua`) |
| five short transients (mismatch samples) | a clocked bisection of the lane's own comparator through the first stage, each decision from an operating point with the comparator in reset to its falling clock edge; the offset is the first stage's output where it trips (`comp_offset_mv`) |
| two operating points 3 uA to either side | each stage's limited swing |
| six operating points (mismatch samples) | dout's threshold at the search's code with the half cell on (`offset_after_dc_ua`) |
| ac about the last stage's balance | each limiter stage's gain and pole, the comparator filter's two poles |

At a corner without a mismatch draw the comparator, a symmetric schematic, has no offset, and the
rows marked for mismatch samples are left out.

`model/lane.py` fits the parameters, writes them with the bench's settings into
`lane_bench.svh` in the run folder, and runs `model/dhow_lane_bench.sv` in Icarus or Verilator.
Nothing is kept between benches or runs.

## Benches

| Bench | Command | What the model does | Figures |
|---|---|---|---|
| `model_check` | `python3 -m model.check` | a 0.1 uA step at the balance point (10 ps steps) and 2 us of noise alone (20 ps steps, written to `model_noise.txt`), in Icarus; it also runs `benches/ac.sp` itself | `bw_error_pct` (magnitude, before any worst corner is chosen), `noise_error_pct` (magnitude, over 10 MHz to 1 GHz against the transistors' `.noise`) |
| `offset` | `python3 -m model.offset` | the search on 1010 at 1 and 11 uA without noise (100 ps steps), then dout's threshold on a ramp of 2 uA in 1 us, in Icarus | `offset_after_model_ua`; `offset_after_ua` is the larger of it and `offset_after_dc_ua` |
| `eye_long` | `python3 -m model.eye_long` | the search and then PRBS-15 (x^15 + x^14 + 1) at 1 uA peak-to-peak about 6 uA, with noise, 20 ps steps, in Verilator | `q` and its levels, `cpu_s_per_bit` |
| `logic` | `bash benches/logic.sh` | fifteen searches on 1010 in one Icarus run (twelve across the DAC's range, then en held low, en falling mid-search, and a wake after done), one model instance each, at the model's own default parameters except the path offset and a DAC a few hundredths of an LSB off its binary weights, without noise (100 ps steps) | `failures`, `unknown_outputs` |
| `array_wake_time` | `bash benches/logic.sh array_wake_bench` | eight lane models sharing clk and rst_n, each calibrated, powered down and woken by en at one of eight phases across a clock period, in Icarus (100 ps steps) | `wake_us`, the longest from en rising to done |

The logic bench checks the offset search, not the analog path, so it needs no block runs and no
corner. Each case puts the light's average half an LSB above or below a DAC step through the
instance's path offset, and the expected code is worked out bit by bit from the instance's own bit
currents. The model's comparator powers up unknown, as its latch does, so the reset test also
shows that the logic never samples cmp before the comparator has decided.

The eye file holds the post amplifier's output at 20 phases of every bit. `eye/q_factor.py`
groups the samples by the bit sent, for lags of 0 to 4 bits, and reports the largest
Q = |mean_one - mean_zero| / (sigma_one + sigma_zero) over lag and phase, skipping the first 16
bits. Q is taken at the post amplifier's output because the limiter after it is no longer linear.
`cpu_s_per_bit` is the CPU time of the Verilator run alone (its build takes about 20 s more)
over the bits it simulates, the training included.

## What the model leaves out

- The dac's bit currents are its dc values. After a bit switches, the dac's bias line takes
  microseconds to settle: in a scratch transient of `benches/model_blocks.sp` at tt, bit 5
  switched on at a 6 uA average carries 9.60 uA 30 ns after it switches on, 8.07 uA after
  100 ns and 7.65 uA after 400 ns, against 8.03 uA at dc. The transistor lane bench has this;
  the model does not.
- Flicker noise below 10 MHz (6.7 to 10.1 % of the transistors' power from 1 kHz to 1 GHz at the
  five corners, 8.1 % at tt, in that run on commit 329a1a6). Its tail reaches into the fitted
  band. At 10 MHz the fit lies 12 to 22 % below the transistors' input-referred density, yet
  over the whole band the fit through the transistors' own transimpedance stays within 0.6 % of
  their band figure.
- A check of the noise above 1 GHz. `.noise` stops at 1 GHz, while the model's noise goes on
  above it, its f^2 part rising into the path's roll-off. In that run the model's record
  holds 9.0 to 15.6 nA rms above 1 GHz, which no figure of the transistors checks, and the
  eye's sigma on the model includes it.
- The comparator's kickback under continuous clocking. The bisection decides out of reset; in a
  scratch run of one sample at ss_cold, the comparator's filtered input moved by about 0.9 mV
  between clocking at 5 and at 20 MHz.
- Supply and bias noise, and the start-up: the model starts settled, with its reference at the
  dummy's dc level.
- The limiter's common mode, and any conversion of it to a difference.
- The limiter's response to a small input. The model's limiter resolves an input of any size,
  while on transistors at ss_cold the lane fails at 1 uA peak-to-peak, with bit errors on dout
  although the post amplifier's and the first limiter stage's outputs stay open. Q on the model
  therefore does not show that the lane receives 1 uA peak-to-peak.

## Agreement with the transistors

From the clean-clone run of `.ci/run` on commit e6c1282, every corner. The transistors' bandwidth
is the `ac` bench's, run by `model_check` itself; the noise in the band is taken from the block
runs' `.noise` and from the model's own record as described above, and the transistors' noise
from 1 kHz (`in_rms_na` of the block runs) is given beside it.

| Corner | Bandwidth, transistors | Bandwidth, model | Error | Noise from 1 kHz, `.noise` | Noise in the band, `.noise` | Noise in the band, model | Error | Q | Code | CPU a bit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 466.6 MHz | 460.2 MHz | 1.38 % | 41.82 nA | 41.05 nA | 41.13 nA | 0.20 % | 11.19 | 23 | 0.09 ms |
| ss_hot | 425.2 MHz | 422.2 MHz | 0.70 % | 41.56 nA | 40.89 nA | 41.11 nA | 0.53 % | 11.43 | 23 | 0.09 ms |
| ss_cold | 467.2 MHz | 462.5 MHz | 1.02 % | 36.77 nA | 36.10 nA | 35.98 nA | 0.35 % | 12.86 | 23 | 0.09 ms |
| ff_cold | 530.5 MHz | 520.5 MHz | 1.89 % | 42.45 nA | 41.53 nA | 41.34 nA | 0.47 % | 10.58 | 23 | 0.09 ms |
| ff_hot | 494.4 MHz | 488.0 MHz | 1.30 % | 48.18 nA | 47.32 nA | 47.56 nA | 0.51 % | 9.49 | 23 | 0.09 ms |

The code is the model's after its search on 1010 at 1 uA peak-to-peak about 6 uA, with noise.
At 1 uA peak-to-peak the eye's levels are about 160 mV apart at the post amplifier's output, with
a sigma of 7.2 to 7.7 mV each.

In the offset bench's 150 samples of the same run the model's offset after calibration reaches
0.283 uA at ss_cold, against 0.145 uA for the search at dc on the transistors in the same samples.
At the other corners the worst figures of the two lie within 0.07 uA of each other.

## The DAC fault

The planted DAC fault (`tests/faults/dac_bits_1_0_swapped.patch`: the switches of bits 1 and 0
exchanged) fails `dac_weight_error` at every corner (1.0 LSB against 0.5). It also moves the
model: with the patch applied in a scratch clone of commit 76107fc, `signoff sim` of the offset
bench at tt gave the same bit currents exchanged, and over the 30 samples the model's code moved
in samples whose search ended with exactly one of the two bits set, its offset with it, for
example from 0.037 to 0.287 uA (sample 1) and from 0.143 to 0.398 uA (sample 8). Where the code
holds both bits or neither, the sum is the same and nothing moves.
