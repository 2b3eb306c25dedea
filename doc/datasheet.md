# dhow-lane datasheet

dhow-lane receives one channel of a parallel blue-microLED link. It turns a photocurrent between
1 and 11 uA at 500 Mb/s into a full-swing CMOS bit stream on sky130A at 1.62 to 1.98 V and -40 to
85 C. Its ports, blocks and measured rows are in the README. This sheet records how the lane
differs from the receiver it carries, the 4 Gb/s single-ended microLED receiver of "Energy
Efficient Integrated Circuits and Systems for Communications and Sensing: RF to Optical",
Chapter II, section 2.2, and why.

## Changes from the published receiver

| Part | Published receiver | dhow-lane | Reason |
|---|---|---|---|
| Rate | 4 Gb/s | 500 Mb/s | nfet_01v8 reaches an f_T near 60 GHz at the TIA's bias, and the input node holds about 220 fF with the Miller share of C_gd |
| TIA input device | C_I near 0.3 C_PD | C_I near 0.10 C_PD (16 um, R_F 18.6 kOhm) | the optimum is found at the TIA's fixed current, each width judged with the device figures of its own current density, and with the damping held at 0.71 (`doc/tia_sizing.md`) |
| TIA damping | 0.71 | 0.717 (main) and 0.712 (dummy) at tt on the extracted core, 66 deg or more of phase margin at every corner | in nfet_01v8 the A0 C_gd term dominates the damping, so it is set by the amplifier's own pole: 20 fF at each TIA output, and a replica of the PA's input at the dummy's output |
| TIA current | drain resistor | pfet source from the bench reference carrying most of it | holds the TIA current over supply and temperature, so that R_D sets the gain |
| Reference | single-ended, to a mid-supply level | identical dummy TIA with its own 100 fF and a DAC replica, RC filtered | the dummy's output is the main TIA's zero-signal level at every corner |
| Post amplifier | PA2 with its tail trimmed by the offset loop | lvt pair at one V_GS below the TIA output, loads sized for the limiter's switching point, common-mode loop to a replica inverter | the TIA output sits at only 0.78 to 0.86 V, and the inverter limiter rejects no common mode |
| Limiter | single-ended LA1 to LA3 | three pseudo-differential inverter stages with diode and cross-coupled loads, 0.59 mA in all at tt | a differential path keeps the comparator's sense on duty cycle, and the loads set each stage's common mode |
| Offset cancellation | digital integrator with a 5-bit resistor DAC, running continuously | successive-approximation search at start-up over a 6-bit current DAC at the TIA input, then held | the lane is DC coupled and the average photocurrent is fixed by the line code, so one search suffices and no loop acts during data |
| Comparator | StrongARM against a common-mode level | StrongARM between the filtered outputs of the first limiter stage, deciding on the falling clock edge, with an 80 um lvt input pair | the filtered difference carries the duty cycle even when that stage limits, and the pair sets the offset (1.3 mV sigma in the lane) |
| Core layout | not described for this part | main TIA, PA and dummy TIA drawn by one Magic script, the dummy the main's mirror image about the PA's axis, the PA pair common-centroid with end dummies (`doc/layout.md`) | the dummy must see the main TIA's surroundings for its output to stay the main's zero-signal level |

## Operating rules

- The core's ports cms and cmr lie side by side inside the core and are joined by the lane; keep
  that wire short, as the common-mode loop's margin falls with its capacitance (`doc/layout.md`).
- Keep the PA's outputs away from the TIA's input: 0.57 fF between outp and iin takes the main
  loop's damping at tt from 0.717 to 0.632 (`doc/failures.md`).

- rst_n must stay low for at least 0.7 us after VDD and ibias are valid. The search then ends
  within 2.8 us, and done rises.
- The light must carry a 1010 pattern from the release of rst_n until done rises.
- ibias is 20 uA into the lane. vbn, vbp and vbd are derived from it inside the lane, so the TIA
  and PA currents and the DAC's LSB follow the bench reference.

## Lane model

`model/dhow_lane_model.sv` models the whole lane in real numbers around the same offset search
RTL, with its parameters taken at each corner from block runs on the extracted core
(`doc/model.md`). It matches the transistors' bandwidth within 2 % and their integrated input
noise within 3 % at every corner. ngspice's devices are silent in a transient, so the model's
transient noise is an estimate from `.noise`: a seeded white and f^2 current fitted to the
input-referred density from 10 MHz to 1 GHz, without the flicker noise below. The eye and Q on
the model are therefore estimates too.
