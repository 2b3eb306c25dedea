# TIA input device and feedback resistor

The main and dummy TIAs are common-source shunt-feedback amplifiers (`xschem/tia.sch`). The input
device and R_F are sized at the transimpedance-to-noise optimum of "Energy Efficient Integrated
Circuits and Systems for Communications and Sensing: RF to Optical", section 2.2.3: R_F from the
bandwidth (its equation 2.7), the input noise from its equation 2.15, and the damping from its
equation 2.4. The figure of merit is R_F over the rms input noise, swept over C_I.

## Device figures

`benches/device.sp` biases one nfet_01v8 of the TIA's own finger (2 um by 0.15 um) at the TIA's
current density with V_DS equal to V_GS, as in the TIA where input and output sit at the same DC
level. Run `make sizing` (bench `device` at tt, then `benches/tia_sizing.py` on its log).

| Figure | tt, schematic |
|---|---|
| Current density | 11.25 uA/um |
| V_GS | 0.780 V |
| f_T = g_m / (2 pi C_gg) | 33.3 GHz |
| C_gg | 0.712 fF/um |
| C_gd, from the drain's reactive current at 100 MHz | 0.464 fF/um |
| g_m / I_D | 13.2 /V |
| Gamma, white drain noise at 1.5 to 2.5 GHz over 4kT g_m | 1.48 |

## Optimum

The capacitance at the input besides the device is 123 fF: the 100 fF photodiode, 18 fF of DAC
cells that are on, and 5 fF of wiring. The TIA alone is sized for 600 MHz, so that the lane keeps
its 300 MHz at ss_hot after the post amplifier. The core amplifier's open-loop gain A0 is about 13.

| Form of C_T | C_I | C_I / C_PD | W | R_F | Damping (2.4) |
|---|---|---|---|---|---|
| C_PD + C_I, as in section 2.2.3 | 44 fF | 0.36 | 62 um | 29.2 kOhm | 3.31 |
| C_PD + C_I + A0 C_gd | 20 fF | 0.16 | 28 um | 15.6 kOhm | 1.03 |

Section 2.2.3 assumes that A0 C_gd is small against C_T. In nfet_01v8, C_gd is 65 % of C_gg, so
the Miller share is the largest capacitance at the input, and the optimum moves to a smaller device.
Both points were simulated once, outside CI, in a scratch copy of the core with the real limiter
as load (tt, ideal bias references, an ideal 6 uA sink in place of the DAC, so without the DAC's
noise):

| Input device | R_F | Transimpedance | Bandwidth | Input noise |
|---|---|---|---|---|
| 48 um | 10.9 kOhm | 100.2 dBOhm | 552 MHz | 45.2 nA |
| 28 um (chosen) | 15.6 kOhm | 103.3 dBOhm | 517 MHz | 38.9 nA |

The 28 um device is used. Its loop is overdamped (damping near 1 by equation 2.4, 72 to 75 deg of
phase margin in `loop` over the corners) rather than at 0.71, because the A0 C_gd term of
equation 2.4 dominates the damping. Only a cascode on the input device would lower it, and this
first cut has none.
