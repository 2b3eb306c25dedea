# TIA input device, feedback resistor and damping

The main and dummy TIAs are common-source shunt-feedback amplifiers (`xschem/tia.sch`). The input
device and R_F are sized at the transimpedance-to-noise optimum of "Energy Efficient Integrated
Circuits and Systems for Communications and Sensing: RF to Optical", section 2.2.3, and the loop is
held at a damping of 0.71 by the amplifier's own pole. The figure of merit is R_F over the rms
input noise of equation 2.15, swept over C_I.

## Method

The TIA current is fixed by the circuit: the pfet source mirrors the bench reference and R_D adds a
small share, so the input device carries 0.498 mA at tt whatever its width. The sweep over C_I
therefore holds that current, and each width is judged with the device figures of its own current
density. `benches/device.sp` biases one nfet_01v8 of the TIA's own finger (2 um by 0.15 um) with
V_DS equal to V_GS, as in the TIA, and `make sizing` runs it at 14 densities from 6 to 50 uA/um.
`benches/tia_sizing.py` interpolates those figures at the density I_TIA / W of every width, so the
density at which a device is judged is the density at which it runs.

For each width the script takes g_m = (g_m/I_D) I_TIA and A0 = g_m R_OUT, with R_OUT = 2.4 kOhm read
from the built TIA's operating point. Equations 2.3 and 2.4, with the Miller term A0 C_gd kept,
are then solved together for R_F and the amplifier pole omega_A that give omega_n = 2 pi 600 MHz
at a damping of 0.71. This gives the output capacitance C_D = 1 / (R_OUT omega_A) and the
gain-bandwidth GBW = g_m / (2 pi C_D) that enter equation 2.15. The TIA alone is sized for 600 MHz
so that the lane keeps its 300 MHz at ss_hot after the post amplifier. The capacitance at the input
besides the device is 124 fF (the 100 fF photodiode, 21 fF of DAC cells at code 24, 3 fF of
wiring).

## Device figures

From `make sizing` at tt, schematic.

| Density | V_GS | f_T | g_m / I_D | C_gg | C_gd | Gamma |
|---|---|---|---|---|---|---|
| 10 uA/um | 0.771 V | 30.8 GHz | 13.7 /V | 0.707 fF/um | 0.461 fF/um | 1.46 |
| 18 uA/um | 0.816 V | 44.3 GHz | 11.4 /V | 0.735 fF/um | 0.478 fF/um | 1.57 |
| 30 uA/um | 0.865 V | 57.8 GHz | 9.19 /V | 0.759 fF/um | 0.493 fF/um | 1.62 |
| 35 uA/um | 0.882 V | 61.9 GHz | 8.51 /V | 0.766 fF/um | 0.497 fF/um | 1.63 |

C_gd, taken from the drain's reactive current at 100 MHz, is 65 % of C_gg at every density.

## Optimum and the built device

| Width | Density | R_F | C_D for 0.71 | Input noise (2.15) | R_F / noise against the optimum |
|---|---|---|---|---|---|
| 12 um | 41.5 uA/um | 19.0 kOhm | 119 fF | 42.4 nA | 0.985 |
| 14.5 um (optimum) | 34.3 uA/um | 18.8 kOhm | 130 fF | 41.4 nA | 1 |
| 16 um (built) | 31.1 uA/um | 18.6 kOhm | 137 fF | 41.1 nA | 0.996 |
| 20 um | 24.9 uA/um | 17.6 kOhm | 155 fF | 40.5 nA | 0.958 |
| 28 um (first cut) | 17.8 uA/um | 15.5 kOhm | 192 fF | 40.7 nA | 0.837 |

The optimum is flat, and 16 um (eight 2 um fingers) lies within 0.4 % of it, with C_I = 0.10 C_PD.
R_F is 18.6 kOhm (res_high_po, 0.69 by 38.2 um).

The first cut took the device figures at 11.25 uA/um, 57 % of the density at which its 28 um
device ran, and let the current grow with the width in the sweep, so that every wider device looked
faster than the circuit could make it. At the TIA's fixed current a narrower device runs at a higher
density and f_T, which moves the optimum from 28 um to 14.5 um.

## Damping

The main TIA's output carries the post amplifier's input pair, about 67 fF, besides its own drains,
R_D, R_F and wiring. A 20 fF MIM capacitor in each TIA (`xc_comp`) brings C_D to the value that the
sizing asks for. The dummy TIA drives only its reference filter, so its output carries a 67 fF MIM
replica of the post amplifier's input (`xc_pa_replica` in `spice/core.spice`), as its input carries
a replica of the DAC's output capacitance. Both loops are then damped alike.

The `loop` bench prints each loop's damping from its closed-loop transimpedance, |H(0)| over twice
|H| where the phase has turned by 90 degrees, which is exact for a second-order section. Rows hold
both between 0.65 and 0.85 at tt, and the phase-margin row holds 60 degrees at every corner.

| Corner | Damping, main | Damping, dummy | Phase margin, main | Phase margin, dummy |
|---|---|---|---|---|
| tt | 0.696 | 0.709 | 68.6 deg | 71.8 deg |
| ss_hot | 0.656 | 0.674 | 66.5 deg | 69.5 deg |
| ss_cold | 0.648 | 0.673 | 65.5 deg | 69.1 deg |
| ff_cold | 0.716 | 0.757 | 69.6 deg | 74.5 deg |
| ff_hot | 0.719 | 0.745 | 70.3 deg | 74.1 deg |

From the clean-clone run of `.ci/run` on commit 19a8c68 (schematic with estimated wire loads).
On the drawn core's extraction, from the clean-clone run on commit 2e2dc77:

| Corner | Damping, main | Damping, dummy | Phase margin, main | Phase margin, dummy |
|---|---|---|---|---|
| tt | 0.717 | 0.712 | 69.0 deg | 71.9 deg |
| ss_hot | 0.673 | 0.678 | 67.0 deg | 69.8 deg |
| ss_cold | 0.673 | 0.678 | 66.2 deg | 69.4 deg |
| ff_cold | 0.744 | 0.758 | 70.1 deg | 74.5 deg |
| ff_hot | 0.738 | 0.745 | 70.5 deg | 74.1 deg |

The sizing was made on the schematic. The values were chosen at tt with the first limiter, where the main loop came to 0.711. Runs of `loop`
before and after the smaller limiter alone moved it to 0.696. The likely path is the PA's input
capacitance, whose Miller share grows with the PA's gain at high frequency once its load is
lighter; that was not isolated.
