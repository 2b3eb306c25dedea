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
outputs leave half a period to the DAC's switches, and rst_n and en keep a bound of 10 ns into the
synchroniser in place of its recovery check. cmp is timed from a clock generated on the comp_clk
port, so the clock gate and tree in front of the comparator count.

| Figure (the run under Results) | Value |
|---|---|
| cells after synthesis | 85, 1030 um2, with the kit's clock gate kept as sky130_fd_sc_hd__dlclkp_1 |
| placed, with buffers, hold delays and taps | 1438 um2 in a 49 by 49 um core, 60 % used |
| worst setup slack | 9.61 ns (the 10 ns bound on en at the slow corner; 20.6 ns from cmp, timed from comp_clk) |
| worst hold slack | 0.201 ns (removal at code[3]'s reset pin, fast corner) |
| clock-gate enable checks | setup 47.7 and 49.2 ns, hold met, at the slow and fast corners |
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

Every row of the lane's configuration, the array's included, at every corner that it is judged at,
from the clean-clone run of `.ci/run` on commit 14b34ca, which ended in `SIGNOFF PASS` for the
core, the lane and the crossings with every row met. The tables are written by `doc/rows.py` from that run's `values.csv`.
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
| -3 dB bandwidth of that transimpedance (`bandwidth`) | at least 300 MHz | 466.9 | 425.3 | 467.5 | 531.6 | 495.2 | extracted |
| Input-referred noise: .noise output noise, 1 kHz to 1 GHz, over midband transimpedance (`input_noise`) | at most 90 nA rms | 41.87 | 41.62 | 36.82 | 42.53 | 48.26 | extracted |
| TIA feedback-loop phase margin (`tia_phase_margin`) | at least 60 deg | 68.26 | 66.89 | 65.56 | 68.96 | 69.83 | extracted |
| PRBS-7 bits compared after calibration, whole lane on transistors (`lane_bits`) | at least 254 bits | 254 | 254 | 254 | 254 | 254 | extracted |
| Bit errors in those bits (`lane_errors`) | at most 0 errors | 0 | 0 | 0 | 0 | 0 | extracted |
| Horizontal eye opening at the lane output (`lane_eye`) | at least 0.6 UI | 0.9658 | 0.9579 | 0.9466 | 0.9736 | 0.9676 | extracted |
| Input offset after calibration, every mismatch sample (model with DAC steps and path offsets from transistors) (`offset_after_cal`) | at most 0.6 uA, every one of 30 samples | 0.2128 | 0.197 | 0.2334 | 0.188 | 0.1622 | model and extracted |
| Lane power while receiving data (`power`) | at most 10 mW | 3.829 |  |  |  |  | extracted |
| Lane model's -3 dB bandwidth against the transistors', error (`model_bandwidth`) | at most 10 % | 1.409 | 0.6681 | 1.012 | 1.972 | 1.348 | model and extracted |
| Main function at typical alone: PRBS-7 bits compared after calibration (`lane_typ_bits`) | at least 254 bits | 254 |  |  |  |  | extracted |
| Main function at typical alone: bit errors (`lane_typ_errors`) | at most 0 errors | 0 |  |  |  |  | extracted |
| Main function at typical alone: horizontal eye (`lane_typ_eye`) | at least 0.6 UI | 0.9658 |  |  |  |  | extracted |
| Start-up of the self-biased blocks from a supply ramp: time to settle at the operating point (`startup`) | at most 5 us | 0.4112 | 0.4738 | 0.4852 | 0.3479 | 0.3951 | extracted |
| Offset-search logic: failed checks of its self-checking bench around the lane model (`logic_bench`) | at most 0 failures | 0 |  |  |  |  | model and RTL, Icarus |
| Offset-search logic: unknown output bits after reset, in Icarus (`logic_reset`) | at most 0 bits | 0 |  |  |  |  | model and RTL, Icarus |
| Offset-search logic through the stock OpenROAD flow on sky130_fd_sc_hd: worst setup slack at the slow and fast Liberty corners, 5% derate (`flow_setup_slack`) | at least 0 ns | 9.606 |  |  |  |  | routed logic |
| Same flow: worst hold slack at the slow and fast Liberty corners, 5% derate (`flow_hold_slack`) | at least 0 ns | 0.2009 |  |  |  |  | routed logic |
| Same flow: routing and DRC violations of the routed block (`flow_violations`) | at most 0 violations | 0 |  |  |  |  | routed logic |
| Input-referred noise, stretch (`input_noise_stretch`) | at most 60 nA rms (stretch) | 41.87 | 41.62 | 36.82 | 42.53 | 48.26 | extracted |
| Q factor at 1 uA peak-to-peak, PRBS-15 on the lane model (`q_at_1uapp`) | at least 7 (stretch) | 11.19 | 11.42 | 12.85 | 10.58 | 9.485 | model alone; the transistor lane fails at 1 uA peak-to-peak at ss_cold (bit errors with no noise) |
| Crosstalk in the array: PRBS-7 bits compared on a victim lane at the code that the search finds at 6 uA, between two neighbours receiving the complement, on bias_array and the rails of one eight-lane bond wire (`array_xtalk_bits`) | at least 254 bits | 254 | 254 |  |  |  | extracted |
| Crosstalk in the array: bit errors of the victim in those bits (`array_xtalk_errors`) | at most 0 errors | 0 | 0 |  |  |  | extracted |
| Crosstalk in the array: horizontal eye of the victim (`array_xtalk_eye`) | at least 0.6 UI | 0.9718 | 0.9359 |  |  |  | extracted |
| Move of dout's threshold at the code that the search finds at the corner's own supply and temperature, held while the lane moves to the other supply end, the other temperature end and both, largest magnitude. With the worst residual after calibration it must stay within the specification's 0.6 uA of input offset (`threshold_drift`) | at most 0.15 uA | 0.01392 | 0.01782 | 0.02173 | 0.01684 | 0.02369 | extracted |
| PA output common mode against the replica limiter inverter's switching point, magnitude (`la_cm`) | at most 50 mV | 0.9485 | 0.5227 | 5.177 | 1.217 | 6.737 | extracted |
| Phase margin of the PA common-mode loop (`pm_cm`) | at least 45 deg | 63.38 | 77.27 | 64.8 | 49.3 | 62.05 | extracted |
| Damping of the main TIA loop, from its closed-loop transimpedance: \|H(0)\| / (2 \|H\|) where the phase has turned by 90 deg (`tia_damping`) | 0.65 to 0.85 | 0.6993 |  |  |  |  | extracted |
| Damping of the dummy TIA loop, same measure (`tia_damping_dummy`) | 0.65 to 0.85 | 0.7147 |  |  |  |  | extracted |
| Comparator filter settled within 4 mV of its final value from the rails, by the deciding edge, before the search samples (`comp_settle`) | at most 375 ns | 274 | 324 | 324 | 224 | 224 | schematic |
| Start-up settles before the search's first trial, within its wake-up wait of 14 clocks (0.7 us) after VDD and ibias are valid and rst_n is released (`startup_before_reset`) | at most 0.7 us | 0.4112 | 0.4738 | 0.4852 | 0.3479 | 0.3951 | extracted |
| done is high when the light switches from 1010 to PRBS-7 (`lane_done`) | at least 1 | 1 | 1 | 1 | 1 | 1 | extracted |
| StrongARM comparator input offset in the lane, from a clocked bisection through the first limiter stage, sigma over fixed-seed mismatch samples (`comp_offset_sigma`) | at most 2 mV, sigma of 30 samples | 1.497 |  |  |  |  | extracted |
| Main TIA supply current on a 1010 light at code 24, 200 ns transient average (`current_tia_main`) | at most 0.7 mA | 0.5269 |  |  |  |  | schematic |
| Dummy TIA supply current, same bench (`current_tia_dummy`) | at most 0.7 mA | 0.5271 |  |  |  |  | schematic |
| Post amplifier supply current with its common-mode loop and replica inverter, same bench (`current_pa`) | at most 0.5 mA | 0.3463 |  |  |  |  | schematic |
| Limiter supply current, three stages, same bench (`current_la`) | at most 0.8 mA | 0.645 |  |  |  |  | schematic |
| Smallest Vds - Vdsat over the devices meant to be saturated (TIA input and source devices, PA tail and trim, common-mode amplifier, bias copies, the DAC's units that are on), at 1 and 11 uA of light with the code that the search finds at 6 uA (`headroom`) | at least 50 mV | 101.5 | 116 | 66.61 | 77.25 | 83.43 | extracted |
| Lane model's input noise against the transistors' .noise at the same corner, both from 10 MHz to 1 GHz: the band of the model's post-amplifier noise record over its transimpedance against the band of the .noise output density over the midband transimpedance, error magnitude (`model_noise`) | at most 10 % | 0.1883 | 0.5267 | 0.3555 | 0.4874 | 0.4964 | model and extracted |
| Offset DAC bit currents against their binary weights of the mean LSB from code 63, largest error over the six bits, magnitude (`dac_weight_error`) | at most 0.5 LSB | 0.0002246 | 0.001319 | 0.001858 | 0.0002277 | 0.000191 | schematic |
| Current from VDD of one lane with en low while the array's clock runs, averaged over 16 clock periods once its bias has emptied; leakage of the transistors and kit cells, the search's flops run in Icarus and are not in it (`lane_off`) | at most 1 uA |  |  |  |  | 0.01201 | extracted |
| Wake-up time of a lane in the 32-lane array: en rising to done, the worst over eight phases of en against the shared clock, on the lane model and the RTL in Icarus (`array_wake_time`) | at most 4 us | 3.5 |  |  |  |  | model and RTL, Icarus |
| 32-lane array: the worst lane's ibias from bias_array through the rails into its bias cell, against 20 uA, magnitude (`array_bias_error`) | at most 2 % | 0.07524 | 0.05802 | 0.09661 | 0.1543 | 0.332 | schematic |
| 32-lane array: 3 sigma of the lanes' ibias about their mean, every fixed-seed mismatch sample (`array_bias_spread`) | at most 2 %, every one of 5 samples | 1.309 |  |  |  |  | schematic |
| 32-lane array: largest move of any other lane's ibias while one lane's en rises and falls again. A lane's threshold moves with its ibias by at most the DAC's full scale of 15.9 uA times the fractional error, so 1 % moves it by 0.16 uA, which with the worst residual after calibration (0.283 uA) and the worst threshold drift (0.023 uA) stays within the specification's 0.6 uA of input offset (`array_wake_excursion`) | at most 0.2 uA | 0.09726 | 0.09927 | 0.08477 | 0.09898 | 0.1055 | schematic |
| 32-lane array: time from en rising until the woken lane's ibias is within 1 % of its final value and its vbn, vbp and vbd within 5 mV of theirs, within the lane's internal reset after en rises (`array_wake_settle`) | at most 0.7 us | 0.3191 | 0.3519 | 0.3541 | 0.297 | 0.2938 | schematic |

The drawn core's own row, in its own configuration:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Main TIA loop phase margin on the core alone, with the bench's own bias into vbn and vbp (`core_tia_phase_margin`) | at least 60 deg | 67.18 | 66 | 65.73 | 69.31 | 68.79 | extracted |

Two crossings of the ranges, kept as corners of a small configuration with the rows that they
once broke (`doc/crossings.md`):

| Row | Limit | ff_cold_high_rc | ss_cold_high_vdd | Source |
|---|---|---|---|---|
| Phase margin of the PA common-mode loop (`pm_cm`) | at least 45 deg | 50.41 | 55.69 | extracted |
| Comparator filter settled within 4 mV of its final value from the rails, by the deciding edge, before the search samples (`comp_settle`) | at most 375 ns | 324 | 324 | schematic |

Before calibration the input offset reaches 0.96 uA (ff_cold); after it, the search at dc on the
transistors leaves at most 0.171 uA (ff_cold) and the model's search 0.233 uA (ss_cold), and the
row judges the larger of the two. The lane's final code for the 6 uA average is 23 or 24 over the
corners, against 24 at nominal.

The residual after calibration and the drift of the threshold at the held code add up, per
corner, to well within the specification's 0.6 uA. The residual is the worst of the 30 mismatch
samples (`offset_after_cal`), the drift the largest move to the other supply and temperature ends
at the corner's own code, with the lane's ibias from `bias_array` (`threshold_drift`), both from
the same run:

| Corner | Residual after calibration | Drift over the range | Together |
|---|---|---|---|
| tt | 0.213 uA | 0.014 uA | 0.227 uA |
| ss_hot | 0.197 uA | 0.018 uA | 0.215 uA |
| ss_cold | 0.233 uA | 0.022 uA | 0.255 uA |
| ff_cold | 0.188 uA | 0.017 uA | 0.205 uA |
| ff_hot | 0.162 uA | 0.024 uA | 0.186 uA |

## Curves

The plots are drawn by `doc/plots.py` (`make plots`) from the run folders of the clean-clone
run of `.ci/run` on commit 14b34ca, and the drawn core by `layout/plot.py` (`make layout-plot`)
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
| TIA damping | 0.71 | 0.699 (main) and 0.715 (dummy) at tt on the extracted core, 65 deg or more of phase margin at every corner | in nfet_01v8 the A0 C_gd term dominates the damping, so it is set by the amplifier's own pole: 20 fF at each TIA output, and a replica of the PA's input at the dummy's output |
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
