# Corner crossings

The five sign-off corners move process, supply, temperature and passives together: slow
transistors at 1.62 V with high resistance and capacitance, fast transistors at 1.98 V with low.
The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the four crossings below. The
short benches of every block (ac, noise, loop, dc, startup, dac_check, comp_check and comp_timing)
run there once, outside CI, by `make crossings`. The lane and offset benches are not run at the
crossings.

`make crossings` uses its own configuration, `crossings/dhow_lane_crossings.toml`. It does not
include the locked limits, because they would bring the five sign-off corners with them. It
carries copies of every row that its benches feed, with the specification's limits and the
project's own, so that a miss fails the run. `signoff sim` prints every figure, the DAC and
comparator benches' too, which no row judges there, and `signoff run` then gives the verdict.

## Crossings

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |
| ss_cold_high_vdd | ss | 1.98 V | -40 C | high |

In ff_hot_low_vdd and ss_cold_high_vdd the passives follow the process, as at the sign-off
corners. The two crossings of passives against transistors leave supply and temperature open, so
each candidate below was run once with the five analog benches, and the one with the least margin
on the rows nearest their limits was kept. For slow transistors with low passives, -40 C at
1.62 V gives the lowest TIA phase margin and the largest common-mode error, while 85 C only costs
noise and bandwidth that stay far inside their limits. For fast transistors with high passives,
-40 C at 1.98 V leaves the PA common-mode loop 17 deg less margin than at 1.62 V, and the TIA
margin differs by 0.15 deg between the two supplies. The fast candidate at 85 C and 1.62 V gives
the lowest bandwidth of all runs, still 164 MHz above the limit.

| Candidate | TIA PM (deg) | CM PM (deg) | Bandwidth (MHz) | Noise (nA) | la_cm (mV) | Start-up (us) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, low R and C (kept) | 65.00 | 76.22 | 698.1 | 50.75 | 4.642 | 0.4675 |
| ss, 85 C, 1.62 V, low R and C | 66.25 | 78.29 | 631.6 | 58.59 | 3.194 | 0.5076 |
| ss, -40 C, 1.98 V, low R and C | 65.14 | 62.95 | 685.1 | 49.87 | 2.093 | 0.4645 |
| ff, -40 C, 1.98 V, high R and C (kept) | 70.60 | 61.22 | 499.2 | 40.70 | 0.619 | 0.4763 |
| ff, -40 C, 1.62 V, high R and C | 70.45 | 77.78 | 514.6 | 40.80 | 4.025 | 0.4778 |
| ff, 85 C, 1.62 V, high R and C | 71.72 | 84.30 | 463.7 | 45.53 | 0.655 | 0.5197 |

## Results on the extracted core

One run of `make crossings` on commit e6c1282, with the bias of DR14, the lvt limiter and the
PA's new tail, trim and common-mode amplifier, and the core redrawn for them and for DR19
(`doc/design_review.rst`), ended in SIGNOFF PASS with every row met:

| Crossing | Transimpedance (dBOhm) | Bandwidth (MHz) | Noise (nA rms) | TIA PM (deg) | CM PM (deg) | la_cm (mV) | Start-up (us) | Comparator settling (ns) |
|---|---|---|---|---|---|---|---|---|
| Limit | at least 70 | at least 300 | at most 90 (stretch 60) | at least 60 | at least 45 | at most 50 | at most 0.7 | at most 375 |
| ff_hot_low_vdd | 102.1 | 497.8 | 48.67 | 70.38 | 70.15 | 1.011 | 0.3946 | 224 |
| ss_cold_low_rc | 103.0 | 588.1 | 44.95 | 64.83 | 61.82 | 5.591 | 0.4040 | 224 |
| ff_cold_high_rc | 108.1 | 417.9 | 35.09 | 70.21 | 50.93 | 2.014 | 0.4568 | 324 |
| ss_cold_high_vdd | 107.5 | 458.1 | 36.01 | 65.80 | 56.06 | 1.004 | 0.4670 | 324 |

The common-mode loop's least margin is 50.93 deg at ff_cold_high_rc, as in CI's own run of that
crossing. The paragraphs and tables that follow are from the earlier circuit.


On the earlier circuit, one run of `make crossings` on commit 2e2dc77, with the core drawn and its extraction simulated
(the limiter, DAC, comparator and bias still schematics with estimated wire loads), ended in
SIGNOFF PASS with every row met:

| Crossing | Transimpedance (dBOhm) | Bandwidth (MHz) | Noise (nA rms) | TIA PM (deg) | CM PM (deg) | la_cm (mV) | Start-up (us) |
|---|---|---|---|---|---|---|---|
| Limit | at least 70 | at least 300 | at most 90 (stretch 60) | at least 60 | at least 45 | at most 50 | at most 0.7 |
| ff_hot_low_vdd | 101.70 | 488.3 | 49.19 | 71.01 | 72.19 | 2.562 | 0.4623 |
| ss_cold_low_rc | 102.91 | 580.2 | 45.41 | 65.52 | 71.77 | 4.660 | 0.4681 |
| ff_cold_high_rc | 107.79 | 412.6 | 36.51 | 71.28 | 52.45 | 0.595 | 0.4765 |
| ss_cold_high_vdd | 107.37 | 452.6 | 37.27 | 66.55 | 55.60 | 1.357 | 0.5198 |

The comparator's settling is 224 ns at the first two crossings and 324 ns at the last two (at most
375). The drawn wires cost bandwidth and common-mode margin at every crossing, as at the sign-off
corners (`doc/layout.md`); the common-mode loop's least margin is 52.45 deg at ff_cold_high_rc,
the crossing that `signoff/dhow_lane_crossing.toml` keeps in CI.

After the comparator's input pair was enlarged to 80 um (`doc/attempts/comp_offset_sigma.md`),
`make crossings` ran again on commit 991ae0b and ended in SIGNOFF PASS. The rows above came out
the same to the digits shown. The comparator settled by 224 ns at the first two crossings and by
324 ns at the last two, as before, with 9.2, 10.9, 5.0 and 5.3 mV of ripple and decisions in
0.97, 1.38, 0.59 and 0.77 ns at 2 mV. The tables that follow are from before the core was drawn
and before that change.

## Results on the schematic

Every figure below is from the schematic with estimated wire loads, from one run of
`make crossings` on commit d177d45 (2026-12-21), with the netlists that `make netlist` writes from
the schematics. The candidates above come from earlier `signoff sim` runs on the same circuit
before its comparator filter was made faster, which does not touch those benches. Intermediate
values that the benches print on the way (edge times, raw loop phases, the midband impedance) are
left out here and are in each run's log.

Rows, judged by `signoff run` (SIGNOFF PASS):

| Crossing | Transimpedance (dBOhm) | Bandwidth (MHz) | Noise (nA rms) | TIA PM (deg) | CM PM (deg) | la_cm (mV) | Start-up (us) |
|---|---|---|---|---|---|---|---|
| Limit | at least 70 | at least 300 | at most 90 (stretch 60) | at least 60 | at least 45 | at most 50 | at most 0.7 |
| ff_hot_low_vdd | 101.70 | 583.4 | 54.76 | 70.95 | 76.64 | 2.584 | 0.4617 |
| ss_cold_low_rc | 102.91 | 698.1 | 50.75 | 65.00 | 76.22 | 4.642 | 0.4675 |
| ff_cold_high_rc | 107.80 | 499.2 | 40.70 | 70.60 | 61.22 | 0.619 | 0.4763 |
| ss_cold_high_vdd | 107.37 | 550.4 | 42.10 | 65.70 | 64.30 | 1.335 | 0.5191 |

The start-up figure is judged twice, against the 5 us of the specification and against the
0.7 us of the search's wake-up wait (before commit 626ba36, the 0.7 us before rst_n might rise).

TIA loops and operating point:

| Crossing | Main PM (deg) | Dummy PM (deg) | Damping, main | Damping, dummy | TIA output (V) | PA tail (V) |
|---|---|---|---|---|---|---|
| ff_hot_low_vdd | 70.95 | 74.19 | 0.721 | 0.741 | 0.823 | 0.216 |
| ss_cold_low_rc | 65.00 | 69.46 | 0.632 | 0.671 | 0.911 | 0.189 |
| ff_cold_high_rc | 70.60 | 74.56 | 0.742 | 0.768 | 0.858 | 0.196 |
| ss_cold_high_vdd | 65.70 | 69.02 | 0.664 | 0.676 | 0.928 | 0.207 |

Start-up, time from the start of the 0.1 us supply ramp until each node stays within 5 mV:

| Crossing | vtia_main (us) | vref (us) | voutp (us) | voutn (us) | vbn (us) | vbp (us) | vbd (us) |
|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd | 0.455 | 0.290 | 0.561 | 0.562 | 0.255 | 0.298 | 0.495 |
| ss_cold_low_rc | 0.452 | 0.280 | 0.567 | 0.567 | 0.233 | 0.294 | 0.488 |
| ff_cold_high_rc | 0.458 | 0.338 | 0.576 | 0.576 | 0.286 | 0.336 | 0.455 |
| ss_cold_high_vdd | 0.487 | 0.344 | 0.619 | 0.619 | 0.278 | 0.341 | 0.499 |

DAC and bias:

| Crossing | vbn (V) | vbp (V) | vbd (V) | Bias current (uA) | Leakage at code 0 (pA) |
|---|---|---|---|---|---|
| ff_hot_low_vdd | 0.788 | 0.544 | 0.795 | 58.45 | 38.28 |
| ss_cold_low_rc | 0.869 | 0.319 | 0.875 | 55.81 | 4.20 |
| ff_cold_high_rc | 0.826 | 0.729 | 0.816 | 59.70 | 4.20 |
| ss_cold_high_vdd | 0.869 | 0.671 | 0.884 | 59.20 | 4.20 |

| Crossing | Bit 0 (uA) | Bit 1 | Bit 2 | Bit 3 | Bit 4 | Bit 5 | Half cell | LSB | DNL at midscale |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd | 0.2480 | 0.4960 | 0.9920 | 1.984 | 3.968 | 7.935 | 0.1166 | 0.2480 | 0.00023 |
| ss_cold_low_rc | 0.2362 | 0.4724 | 0.9448 | 1.889 | 3.779 | 7.559 | 0.1150 | 0.2362 | 0.00087 |
| ff_cold_high_rc | 0.2542 | 0.5084 | 1.017 | 2.033 | 4.067 | 8.134 | 0.1231 | 0.2542 | 0.00001 |
| ss_cold_high_vdd | 0.2520 | 0.5040 | 1.008 | 2.016 | 4.032 | 8.063 | 0.1229 | 0.2520 | 0.00007 |

| Crossing | Full scale (uA) | Maximum, 0.4 to 1.0 V | Minimum | Compliance (%) | C_out, code 0 (fF) | Code 24 | Code 63 | Noise, code 24 (nA rms) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low_vdd | 15.74 | 15.78 | 15.63 | 0.951 | 3.86 | 20.55 | 46.21 | 41.72 |
| ss_cold_low_rc | 14.99 | 15.01 | 14.94 | 0.463 | 4.33 | 16.74 | 40.20 | 35.41 |
| ff_cold_high_rc | 16.14 | 16.20 | 16.07 | 0.819 | 3.81 | 18.48 | 41.72 | 36.97 |
| ss_cold_high_vdd | 16.00 | 16.04 | 15.93 | 0.689 | 4.33 | 21.72 | 49.27 | 34.75 |

Comparator (no mismatch at the crossings, so the offset only shows that both ramps trip it):

| Crossing | Offset (mV) | Trip, up ramp (mV) | Trip, down ramp (mV) | Decision at 2 mV (ns) | Ripple (mV pp) | Settling from the rails (ns) |
|---|---|---|---|---|---|---|
| ff_hot_low_vdd | 0 | 0.096 | -0.096 | 0.770 | 6.92 | 224 |
| ss_cold_low_rc | 0 | 0.096 | -0.096 | 1.134 | 8.22 | 224 |
| ff_cold_high_rc | 0 | 0.296 | -0.296 | 0.511 | 3.54 | 324 |
| ss_cold_high_vdd | 0 | 0.296 | -0.296 | 0.667 | 3.75 | 324 |

The settling figure is the time from the step to the deciding edge after which the filter stays
within 4 mV, so it moves in whole 50 ns clock periods. The row `comp_settle` holds it to the
375 ns between a code change and the deciding edge, at every sign-off corner and crossing.

## Misses and open points

No row is missed at any crossing. Two were missed before they were mended. With the old
common-mode capacitor, the loop misses `pm_cm` at ff_cold_high_rc (43.5 deg against 45, 42.2 deg
before the TIA and limiter were resized). With the first comparator filter (60 and 180 kOhm), the
filter settles from the rails in 424 ns at both cold crossings with high passives and at the
sign-off corner ss_hot, past the 375 ns of `comp_settle`; both its resistors are now 20 % lower
(`doc/failures.md`). The DAC's compliance stays below the 1.20 % that ss_hot gives.

## PA common-mode loop

The loop's phase margin is set by its unity-gain frequency against the poles of the PA outputs
and of the sense node, which high passives lower while fast transistors raise the loop gain. The
common-mode capacitor `xc_cm` was doubled in area (11 by 11 um to 15.5 by 15.5 um, 0.25 to
0.49 pF), which halves the loop's unity-gain frequency. No other device changed. The start-up
figure does not move, because the PA outputs follow the TIA and vbd there, not the loop.

Before and after, with every other netlist as in the results above, by
`signoff sim signoff/dhow_lane.toml ac noise loop dc startup --corner NAME` for the five corners
and `make crossings` for the crossings. The before column reruns the same decks with the old
capacitor.

| Corner | CM PM before (deg) | CM PM after (deg) | TIA PM after (deg) | Start-up before (us) | Start-up after (us) |
|---|---|---|---|---|---|
| tt | 58.98 | 71.76 | 68.56 | 0.4953 | 0.4955 |
| ss_hot | 80.78 | 85.19 | 66.55 | 0.5672 | 0.5675 |
| ss_cold | 74.39 | 81.24 | 65.46 | 0.5223 | 0.5224 |
| ff_cold | 43.34 | 60.57 | 69.58 | 0.4231 | 0.4231 |
| ff_hot | 58.14 | 70.95 | 70.29 | 0.4671 | 0.4672 |
| ff_cold_high_rc | 43.50 | 61.22 | 70.60 | 0.4762 | 0.4763 |
| ss_cold_high_vdd | 47.71 | 64.30 | 65.70 | 0.5191 | 0.5191 |

Transimpedance and la_cm do not move, bandwidth moves by at most 0.15 %, noise by at most 0.26 %
and the TIA margin by at most 0.9 deg (up, at ff_cold). After the change the five corners give at
worst 103.1 dBOhm (ff_hot), 509.5 MHz (ss_hot), 54.5 nA rms (ff_hot), 65.5 deg of TIA margin
(ss_cold), 60.6 deg of common-mode margin (ff_cold), 3.8 mV of la_cm (ss_cold) and 0.568 us of
start-up (ss_hot). Note that with the old capacitor the sign-off corner ff_cold misses `pm_cm`
too, at 43.3 deg, once the TIA and limiter are resized.

The crossings where a row was once missed are kept in `signoff/dhow_lane_crossing.toml`, with
those rows alone, so that CI does not rerun every row there: ff_cold_high_rc and ss_cold_high_vdd,
the loop bench with `pm_cm`, and `comp_timing` with `comp_settle`.
