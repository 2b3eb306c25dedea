# dhow-lane datasheet

dhow-lane receives one channel of a parallel blue-microLED link. It turns a photocurrent between 1
and 11 uA at 500 Mb/s into a full-swing CMOS bit stream on sky130A at 1.62 to 1.98 V and -40 to 85
C, with 37 to 48 nA rms of input noise over the corners. A common-source shunt-feedback TIA takes
the photodiode's current against an identical dummy TIA, a post amplifier and three inverter-based
limiter stages bring it to full swing, and at start-up a successive-approximation search sets a
6-bit current DAC at the TIA input during a 1010 training pattern, so that the DAC sinks the
average photocurrent and the decision threshold lies between the two light levels. The lane carries
the 4 Gb/s single-ended microLED receiver of "Energy Efficient Integrated Circuits and Systems for
Communications and Sensing: RF to Optical", Chapter II, section 2.2, to SKY130; the changes are
listed below.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| iph | input | photocurrent into the node, 1 to 11 uA, from a photodiode of 100 fF |
| ibias | input | 20 uA, sunk by the lane |
| clk | input | 20 MHz CMOS |
| rst_n | input | low restarts the search; it may rise once VDD and ibias are valid |
| en | input | high runs the lane, low powers it down |
| dout, doutb | output | full swing, dout high for the high light level |
| done | output | high once the DAC code is final: on the 70th rising clk edge after rst_n and en are both high, so at most 3.5 us plus the logic's clock-to-output delay after that |

## Operating rules

- ibias is 20 uA into the lane. vbn, vbp and vbd are derived from it inside the lane, so the TIA
  and PA currents and the DAC's LSB follow it.
- rst_n may rise once VDD and ibias are valid. After rst_n and en are both high, the search waits
  2 clocks in its synchroniser and 14 more (0.7 us) before its first trial, so that the bias, the
  reference filter and the common-mode loop have settled before it decides.
- en low powers the lane down: the TIAs' drain loads, the limiter, the replica and the comparator
  are switched off, the bias cell empties its nodes, dout is held low and doutb high, and the
  search is held in reset. In the array, en low also opens the lane's copy of the reference in
  `bias_array`. en high restarts the lane as rst_n does, with the same wait (`doc/array.md`).
- The light must carry a 1010 pattern at the line rate from the release of rst_n or en until done
  rises. The search then holds its code until the next reset, and the half-LSB cell turns on with
  done to centre the search's truncation error.
- The calibration is taken at the supply and temperature of the search and holds over the whole
  range afterwards: at a held code the threshold moves by at most 0.023 uA when the lane goes to
  the other supply end, the other temperature end or both (`threshold_drift`, below). The search
  needs to run only once, at start-up.
- The core's ports cms and cmr lie side by side inside the core and are joined by the lane. Keep
  that wire short, as the common-mode loop's margin falls with its capacitance (`doc/layout.md`).
- Keep the PA's outputs away from the TIA's input: 0.57 fF between outp and iin takes the main
  loop's damping at tt from 0.717 to 0.632 (`doc/failures.md`).

## Offset search

`offset_search` is the lane's only logic. rst_n and en together reset a two-flop synchroniser on
the free-running clock. While the synchronised reset is low, code is 0 and done low. Once it
rises, the search waits 14 clocks (WAKE) for the lane's bias, then tries each bit from the MSB
down: it sets the trial bit, waits 8 clocks (SETTLE) for the DAC, the TIA and the comparator's
filter, and on the ninth rising edge keeps the bit where cmp is high, which it is where the
average photocurrent exceeds the DAC's current. The StrongARM decides on the falling edge, so cmp
has half a clock to settle before the logic samples it. After the LSB, done rises on the 70th
rising edge after rst_n and en are both high.

The wait counter and the search registers run on a clock gated by the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1), enabled while the synchronised reset is released and done is low.
The same gated clock leaves the logic as comp_clk and clocks the comparator, so after calibration
and while en is low neither the StrongARM nor the search's flops switch (DR23). Only the two
synchroniser flops and the gate's latch stay on clk, and the lane's clock enters through an AND
with en, so that a powered-down lane's logic stands still while the array's clock runs.

| Register | Width | Reset | Use |
|---|---|---|---|
| reset_sync_n | 2 | 0 | reset synchroniser, on clk |
| wake | 4 | 0 | clocks waited for the bias |
| trial | 6 | 100000 | the bit on trial |
| count | 4 | 0 | clocks since the trial bit was set |
| code | 6 | 0 | DAC code, output |
| done | 1 | 0 | search finished, output |

The logic bench runs the search around the lane model in Icarus, fifteen times: twelve searches
half an LSB above or below DAC steps from code 0 to 63, with path offsets of both signs and a DAC
off its binary weights, then en held low for 1.5 us, en falling in the middle of a search, and a
lane powered down after done and woken. It requires the expected code exactly, the first trial
no earlier than the 17th edge, done on the 70th, 68 comp_clk edges up to done and none after it,
none in reset or while en is low, a clean restart after a reset in mid-search, and no unknown
output bit from the first clock edge on.

The flow takes `offset_search` through the stock OpenROAD flow on sky130_fd_sc_hd
(`flow/run.sh`, on two cores). The slow corner is ss at -40 C and 1.60 V, where the cells are
slower than at 100 C, and the fast one ff at -40 C and 1.95 V, where hold and removal slack are
least. Timing carries a 5 % derate. cmp arrives 0.5 to 2 ns after the falling clock edge, the
outputs leave half a period to the DAC's switches, and rst_n keeps a bound of 10 ns into the
synchroniser in place of its recovery check.

| Figure (the run under Results) | Value |
|---|---|
| cells after synthesis | 65, 860 um2 |
| placed, with buffers and taps | 1026 um2 in a 49 by 49 um core, 43 % used |
| worst setup slack | 9.97 ns (the bound on rst_n; 21.5 ns from cmp at the slow corner) |
| worst hold slack | 0.130 ns (removal at trial[5]'s set pin, fast corner; 0.213 ns of true hold) |
| routing violations and unrouted nets | 0 |

## The 32-lane array

The lane is the unit of `dhow_array`, 32 lanes with one 20 uA reference drawn out of the array's
ibias pin, one clock and one reset, and a pin en for each lane (`doc/array.md`, which gives the
array's ports, rules, benches and records). `bias_array` mirrors the reference with no fold into
32 cascoded pfet copies of 20 uA, one into each lane's ibias, and opens a lane's copy while its en
is low. The array's rows are in the table below: the worst lane's ibias error at every corner
and its spread over mismatch at tt, the other lanes' ibias while one lane wakes and the woken
lane's settling, a victim lane's errors and eye between neighbours in antiphase, the current of a
powered-down lane at ff_hot, and the time from en to done.

## Results

Every row of the lane's configuration at every corner that it is judged at, from the clean-clone
run of `.ci/run` on commit e6c1282, which ended in `SIGNOFF PASS` for the core, the lane and the
crossings with every row met. The tables are written by `doc/rows.py` from that run's `values.csv`.
The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V,
-40 C) and ff_hot (1.98 V, 85 C), with passives following the process. A mismatch row gives its
worst sample, or the statistic that it names.

Source: **extracted** means that the bench simulates the extraction of the drawn core
(capacitance only), with the limiter, DAC, comparator and bias still schematics with estimated
wire loads; **schematic** means a bench without the core, or one that opens the core up into its
schematic cells (the block currents); **model** means the lane model, its parameters taken in the
same run and corner from block runs on the extracted core; **routed logic** means
`offset_search` after the OpenROAD flow, timed at the flow's own Liberty corners.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Differential transimpedance, photodiode input to post-amplifier output, midband (`transimpedance`) | at least 70 dBohm | 104.9 | 104.7 | 106.3 | 104.8 | 103.4 | extracted |
| -3 dB bandwidth of that transimpedance (`bandwidth`) | at least 300 MHz | 466.6 | 425.2 | 467.2 | 530.5 | 494.4 | extracted |
| Input-referred noise: .noise output noise, 1 kHz to 1 GHz, over midband transimpedance (`input_noise`) | at most 90 nA rms | 41.86 | 41.61 | 36.81 | 42.49 | 48.23 | extracted |
| TIA feedback-loop phase margin (`tia_phase_margin`) | at least 60 deg | 68.35 | 66.99 | 65.65 | 69.11 | 69.97 | extracted |
| PRBS-7 bits compared after calibration, whole lane on transistors (`lane_bits`) | at least 254 bits | 254 | 254 | 254 | 254 | 254 | extracted |
| Bit errors in those bits (`lane_errors`) | at most 0 errors | 0 | 0 | 0 | 0 | 0 | extracted |
| Horizontal eye opening at the lane output (`lane_eye`) | at least 0.6 UI | 0.9702 | 0.937 | 0.963 | 0.9708 | 0.974 | extracted |
| Input offset after calibration, every mismatch sample (model with DAC steps and path offsets from transistors) (`offset_after_cal`) | at most 0.6 uA, every one of 30 samples | 0.1692 | 0.1523 | 0.283 | 0.1906 | 0.197 | model and extracted |
| Lane power while receiving data (`power`) | at most 10 mW | 3.908 |  |  |  |  | extracted |
| Lane model's -3 dB bandwidth against the transistors', error (`model_bandwidth`) | at most 10 % | 1.38 | 0.7024 | 1.02 | 1.891 | 1.298 | model and extracted |
| Main function at typical alone: PRBS-7 bits compared after calibration (`lane_typ_bits`) | at least 254 bits | 254 |  |  |  |  | extracted |
| Main function at typical alone: bit errors (`lane_typ_errors`) | at most 0 errors | 0 |  |  |  |  | extracted |
| Main function at typical alone: horizontal eye (`lane_typ_eye`) | at least 0.6 UI | 0.9702 |  |  |  |  | extracted |
| Start-up of the self-biased blocks from a supply ramp: time to settle at the operating point (`startup`) | at most 5 us | 0.4111 | 0.4737 | 0.4849 | 0.3479 | 0.395 | extracted |
| Offset-search logic: failed checks of its self-checking bench around the lane model (`logic_bench`) | at most 0 failures | 0 |  |  |  |  | model and RTL, Icarus |
| Offset-search logic: unknown output bits after reset, in Icarus (`logic_reset`) | at most 0 bits | 0 |  |  |  |  | model and RTL, Icarus |
| Offset-search logic through the stock OpenROAD flow on sky130_fd_sc_hd: worst setup slack at the slow and fast Liberty corners, 5% derate (`flow_setup_slack`) | at least 0 ns | 9.97 |  |  |  |  | routed logic |
| Same flow: worst hold slack at the slow and fast Liberty corners, 5% derate (`flow_hold_slack`) | at least 0 ns | 0.1299 |  |  |  |  | routed logic |
| Same flow: routing and DRC violations of the routed block (`flow_violations`) | at most 0 violations | 0 |  |  |  |  | routed logic |
| Input-referred noise, stretch (`input_noise_stretch`) | at most 60 nA rms (stretch) | 41.86 | 41.61 | 36.81 | 42.49 | 48.23 | extracted |
| Q factor at 1 uA peak-to-peak, PRBS-15 on the lane model (`q_at_1uapp`) | at least 7 (stretch) | 11.19 | 11.43 | 12.86 | 10.58 | 9.485 | model |
| PA output common mode against the replica limiter inverter's switching point, magnitude (`la_cm`) | at most 50 mV | 1.156 | 0.6633 | 5.138 | 1.574 | 7.277 | extracted |
| Phase margin of the PA common-mode loop (`pm_cm`) | at least 45 deg | 63.75 | 77.52 | 65.18 | 49.74 | 62.46 | extracted |
| Damping of the main TIA loop, from its closed-loop transimpedance: \|H(0)\| / (2 \|H\|) where the phase has turned by 90 deg (`tia_damping`) | 0.65 to 0.85 | 0.7007 |  |  |  |  | extracted |
| Damping of the dummy TIA loop, same measure (`tia_damping_dummy`) | 0.65 to 0.85 | 0.7161 |  |  |  |  | extracted |
| Comparator filter settled within 4 mV of its final value from the rails, by the deciding edge, before the search samples (`comp_settle`) | at most 375 ns | 274 | 324 | 324 | 224 | 224 | schematic |
| Start-up settles before rst_n may be released, 0.7 us after VDD and ibias are valid (`startup_before_reset`) | at most 0.7 us | 0.4111 | 0.4737 | 0.4849 | 0.3479 | 0.395 | extracted |
| done is high when the light switches from 1010 to PRBS-7 (`lane_done`) | at least 1 | 1 | 1 | 1 | 1 | 1 | extracted |
| StrongARM comparator input offset in the lane, from a clocked bisection through the first limiter stage, sigma over fixed-seed mismatch samples (`comp_offset_sigma`) | at most 2 mV, sigma of 30 samples | 1.463 |  |  |  |  | extracted |
| Main TIA supply current on a 1010 light at code 24, 200 ns transient average (`current_tia_main`) | at most 0.7 mA | 0.528 |  |  |  |  | schematic |
| Dummy TIA supply current, same bench (`current_tia_dummy`) | at most 0.7 mA | 0.5282 |  |  |  |  | schematic |
| Post amplifier supply current with its common-mode loop and replica inverter, same bench (`current_pa`) | at most 0.5 mA | 0.3461 |  |  |  |  | schematic |
| Limiter supply current, three stages, same bench (`current_la`) | at most 0.8 mA | 0.67 |  |  |  |  | schematic |
| Move of dout's threshold at the code that the search finds at the corner's own supply and temperature, held while the lane moves to the other supply end, the other temperature end and both, largest magnitude. With the worst residual after calibration it must stay within the specification's 0.6 uA of input offset (`threshold_drift`) | at most 0.15 uA | 0.01246 | 0.02221 | 0.02319 | 0.01881 | 0.01538 | extracted |
| Smallest Vds - Vdsat over the devices meant to be saturated (TIA input and source devices, PA tail and trim, common-mode amplifier, bias copies, the DAC's units that are on), at 1 and 11 uA of light with the code that the search finds at 6 uA (`headroom`) | at least 50 mV | 102.3 | 116.5 | 67.26 | 78.35 | 85.1 | extracted |
| Lane model's input noise against the transistors' .noise at the same corner, both from 10 MHz to 1 GHz: the band of the model's post-amplifier noise record over its transimpedance against the band of the .noise output density over the midband transimpedance, error magnitude (`model_noise`) | at most 10 % | 0.1993 | 0.5327 | 0.3476 | 0.468 | 0.5052 | model and extracted |
| Offset DAC bit currents against their binary weights of the mean LSB from code 63, largest error over the six bits, magnitude (`dac_weight_error`) | at most 0.5 LSB | 0.0002246 | 0.001319 | 0.001858 | 0.0002277 | 0.000191 | schematic |

The drawn core's own row, in its own configuration:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Main TIA loop phase margin on the core alone, with the bench's own bias into vbn and vbp (`core_tia_phase_margin`) | at least 60 deg | 67.28 | 66.11 | 65.83 | 69.43 | 68.88 | extracted |

Two crossings of the ranges, kept as corners of a small configuration with the rows that they
once broke (`doc/crossings.md`):

| Row | Limit | ff_cold_high_rc | ss_cold_high_vdd | Source |
|---|---|---|---|---|
| Phase margin of the PA common-mode loop (`pm_cm`) | at least 45 deg | 50.93 | 56.06 | extracted |
| Comparator filter settled within 4 mV of its final value from the rails, by the deciding edge, before the search samples (`comp_settle`) | at most 375 ns | 324 | 324 | schematic |

Before calibration the input offset reaches 1.00 uA (ff_cold); after it, the search at dc on the
transistors leaves at most 0.169 uA (tt) and the model's search 0.283 uA (ss_cold), and the row
judges the larger of the two. The lane's final code for the 6 uA average is 23 or 24 over the
corners, against 24 at nominal.

The residual after calibration and the drift of the threshold at the held code add up, per
corner, to well within the specification's 0.6 uA. The residual is the worst of the 30 mismatch
samples (`offset_after_cal`), the drift the largest move to the other supply and temperature ends
at the corner's own code (`threshold_drift`), both from the same run:

| Corner | Residual after calibration | Drift over the range | Together |
|---|---|---|---|
| tt | 0.169 uA | 0.012 uA | 0.182 uA |
| ss_hot | 0.152 uA | 0.022 uA | 0.175 uA |
| ss_cold | 0.283 uA | 0.023 uA | 0.306 uA |
| ff_cold | 0.191 uA | 0.019 uA | 0.209 uA |
| ff_hot | 0.197 uA | 0.015 uA | 0.212 uA |

## Curves

The plots are drawn by `doc/plots.py` (`make plots`) from the run folders of the clean-clone
run of `.ci/run` on commit e6c1282, and the drawn core by `layout/plot.py` (`make layout-plot`)
from the GDS that `make gds` draws at the same commit.

![Differential transimpedance at the five corners](transimpedance.png)

Differential transimpedance from the photodiode's current to the post amplifier's output, on the
extracted core, with the DAC at code 24 and 6 uA of average light (the `ac` bench).

![Input-referred noise density at the five corners](input_noise.png)

Input-referred noise current density of the same bench (`.noise`, referred to iph). Flicker noise
dominates below a few MHz, the floor lies near 1.5 pA/sqrt(Hz), and the density rises toward
1 GHz, where the TIA's gain falls.

![Eye of the transistor lane at tt](eye_lane_tt.png)

dout of the whole lane on transistors at tt after its calibration, over the 254 PRBS-7 bits that
the `lane` bench compares, each bit drawn centred in a window of 2 UI.

![Eye of the lane model at tt, PRBS-15](eye_model_tt.png)

The lane model's post-amplifier output at tt on PRBS-15 at 1 uA peak-to-peak with its input
noise (the `eye_long` bench), 3000 bits drawn about the eye's centre. The model's noise is an
estimate from `.noise`, since ngspice's devices are silent in a transient.

![Offset before and after calibration over the mismatch samples](offset.png)

Input offset of each of the 30 mismatch samples at every corner, before calibration (from the
transistors) and after it (the larger of the search at dc on the transistors and the model's
search), joined sample by sample (the `offset` bench).

![The drawn core](core_layout.png)

The core: main TIA (west), post amplifier, dummy TIA (east), the capacitor strip below
(`doc/layout.md`).

## Changes from the published receiver

| Part | Published receiver | dhow-lane | Reason |
|---|---|---|---|
| Rate | 4 Gb/s | 500 Mb/s | nfet_01v8 reaches an f_T near 60 GHz at the TIA's bias, and the input node holds about 220 fF with the Miller share of C_gd |
| TIA input device | C_I near 0.3 C_PD | C_I near 0.10 C_PD (16 um, R_F 18.6 kOhm) | the optimum is found at the TIA's fixed current, each width judged with the device figures of its own current density, and with the damping held at 0.71 (`doc/tia_sizing.md`) |
| TIA damping | 0.71 | 0.701 (main) and 0.716 (dummy) at tt on the extracted core, 65 deg or more of phase margin at every corner | in nfet_01v8 the A0 C_gd term dominates the damping, so it is set by the amplifier's own pole: 20 fF at each TIA output, and a replica of the PA's input at the dummy's output |
| TIA current | drain resistor | pfet source from the bench reference carrying most of it | holds the TIA current over supply and temperature, so that R_D sets the gain |
| Reference | single-ended, to a mid-supply level | identical dummy TIA with its own 100 fF and a DAC replica, RC filtered | the dummy's output is the main TIA's zero-signal level at every corner |
| Post amplifier | PA2 with its tail trimmed by the offset loop | lvt pair at one V_GS below the TIA output, loads sized for the limiter's switching point, common-mode loop to a replica inverter | the TIA output sits at only 0.78 to 0.86 V, and the inverter limiter rejects no common mode |
| Limiter | single-ended LA1 to LA3 | three pseudo-differential inverter stages with diode and cross-coupled loads, lvt nfets, 0.67 mA in all at tt | a differential path keeps the comparator's sense on duty cycle, and the loads set each stage's common mode; with standard nfets Vtn + abs(Vtp) exceeds 1.62 V at ss, -40 C |
| Offset cancellation | digital integrator with a 5-bit resistor DAC, running continuously | successive-approximation search at start-up over a 6-bit current DAC at the TIA input, then held | the lane is DC coupled and the average photocurrent is fixed by the line code, so one search suffices and no loop acts during data |
| Comparator | StrongARM against a common-mode level | StrongARM between the filtered outputs of the first limiter stage, deciding on the falling clock edge, with an 80 um lvt input pair | the filtered difference carries the duty cycle even when that stage limits, and the pair sets the offset (1.5 mV sigma in the lane) |
| Core layout | not described for this part | main TIA, PA and dummy TIA drawn by one Magic script, the dummy the main's mirror image about the PA's axis, the PA pair common-centroid with end dummies (`doc/layout.md`) | the dummy must see the main TIA's surroundings for its output to stay the main's zero-signal level |

## Lane model

`model/dhow_lane_model.sv` models the whole lane in real numbers around the same offset search
RTL, with its parameters taken at each corner from block runs on the extracted core
(`doc/model.md`). It matches the transistors' bandwidth within 2 % at every corner, and their
input noise over 10 MHz to 1 GHz, the band the model is fitted on, within 0.6 %. ngspice's devices are silent in a transient, so the model's
transient noise is an estimate from `.noise`: a seeded white and f^2 current fitted to the
input-referred density from 10 MHz to 1 GHz, without the flicker noise below. The eye and Q on
the model are therefore estimates too.
