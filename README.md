# dhow-lane

dhow-lane is one DC-coupled receive lane of a parallel blue-microLED chip-to-chip optical link on
SKY130 (sky130A) at 1.8 V. A photocurrent swinging between 1 and 11 uA at 500 Mb/s enters a
common-source shunt-feedback TIA and leaves as a full-swing CMOS bit stream. At start-up a
successive-approximation search sets a 6-bit current DAC at the TIA input during a 1010 training
pattern, so that the DAC sinks the average photocurrent and the decision threshold sits between the
two light levels. The lane works from 1.62 to 1.98 V and from -40 to 85 C.

The lane carries the 4 Gb/s single-ended microLED receiver of "Energy Efficient Integrated
Circuits and Systems for Communications and Sensing: RF to Optical" (University of Michigan, 2022),
Chapter II, section 2.2, to SKY130. SKY130's lower f_T cuts the rate to 500 Mb/s. The TIA's input
device is sized at the transimpedance-to-noise optimum of section 2.2.3, with f_T and the excess
noise factor taken from nfet_01v8 simulations at the TIA's own fixed current, and the loop is held
near a damping of 0.71 by the amplifier's own pole, because in nfet_01v8 the Miller share of C_gd
dominates the damping (`doc/tia_sizing.md`).

```
 iph (1..11 uA) + 100 fF                         ibias 20 uA      clk 20 MHz
   |                                                  |                |
   +--> [tia] ---------------> [pa] ==> [la1] ==> [la2] ==> [la3] ==> [inv] ==> dout, doutb
   |                             ^        ||
   |   [dummy tia]--[rc]---------+        ++--> [rc][rc] ==> [strongarm] --> cmp
   |    100 fF + dac replica                                      |
   +<-- [dac 6b, 0.25 uA lsb] <-- code[5:0], done <-- [offset_search] <-- clk, rst_n, en
                                                          comp_clk (gated) --^
```

The lane is the unit of a 32-lane array, `dhow_array` (`doc/array.md`). The array shares one
20 uA reference, mirrored by `bias_array` into a copy for each lane, one clock and one reset;
each lane keeps its own bias cell, DAC, comparator and search, and en[k] powers lane k down.

```
 ibias 20 uA out --> [bias_array] --20 uA--> ibias of lane 0 ... lane 31
 clk, rst_n -------> spines, one branch per 8 lanes --> every lane
 en[k], iph[k] ----> lane k --> dout[k], doutb[k], done[k]
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| `tia` | `xschem/tia.sch` | nfet_01v8 common-source device (16 um), pfet current source from vbp, R_D and R_F (18.6 kOhm) of res_high_po, 20 fF at the output for the damping |
| `pa` | `xschem/pa.sch` | nfet_01v8_lvt pair with 6.3 kOhm loads, tail trimmed by a common-mode loop to a replica limiter inverter |
| `core` | `xschem/core.sch` | main and dummy TIA, the dummy's 100 fF MIM and DAC replica, a replica of the PA's input at the dummy's output, its RC filter, the PA |
| `la_stage`, `la` | `xschem/la_stage.sch`, `xschem/la.sch` | three pseudo-differential inverter stages with diode and cross-coupled loads, lvt nfets and standard pfets, 0.22 mA a stage |
| `dac` | `xschem/dac.sch` | 63 unit sinks of 0.25 uA and a half-LSB cell, each its own instance, with bit switches |
| `comp` | `xschem/comp.sch` | two RC sections a side, StrongARM deciding on the falling clock edge, SR latch |
| `bias` | `xschem/bias.sch` | the bench's 20 uA straight into a bank of 80 DAC units, which gives vbd; vbp and vbn from copies of that bank, all filtered |
| `offset_search` | `rtl/offset_search.sv` | the start-up search, run inside ngspice by `d_cosim` and Icarus (`spice/logic.spice`), and taken through the stock OpenROAD flow by `flow/run.sh` |
| `dhow_lane_model` | `model/dhow_lane_model.sv` | real-number model of the lane around the same `offset_search`, with input noise (`doc/model.md`) |
| `dhow_lane` | `spice/dhow_lane.spice` | the analog lane, with kit standard cells as power-down inverter, clock buffer and output gates |
| `dhow_lane_top` | `spice/dhow_lane_top.spice` | the lane with its logic |
| `logic`, `logic_pins` | `spice/logic.spice` | the search's kit cells and bridges (`logic_pins`), and one lane's co-simulation around them (`logic`) |
| `bias_array` | `xschem/bias_array.sch` | the array's 20 uA reference, a pfet diode mirrored with no fold into 32 cascoded copies, each opened by its lane's en |
| `search_array` | `rtl/search_array.sv` | one `offset_search` a lane, so that a bench of several lanes runs their logic in one Icarus process |
| `dhow_array` | `spice/dhow_array.spice` | the 32-lane array: `bias_array`, clock and reset spines, 32 lanes and their searches (`doc/array.md`) |

Every crossing between the logic and an analog block passes through a sky130_fd_sc_hd cell. The
leaf cells are xschem schematics on the kit's device symbols, each with a symbol of its own. The
core (tia, pa and core) is drawn by `layout/core.tcl` (`doc/layout.md`), and every bench that
includes it simulates its extraction; la, la_stage, dac, comp and bias are not drawn and carry
estimated wire loads on their nodes. `make netlist` writes the netlists
of core, la, dac, comp, bias and bias_array into `spice/`, with tia, pa and la_stage inside the cells that use
them. The benches include these files and signoff reads them, so they are committed, and they are
never edited by hand: `tests/test_netlist.py` fails when they differ from the schematics. The lane
itself (`dhow_lane`, `dhow_lane_top`), the logic wrapper and the array (`dhow_array`) stay
hand-written SPICE.

The devices keep the kit symbols' junction areas and perimeters, computed from W and nf. nrd and
nrs are set to the models' own default of 0.14/W on every transistor, because the
symbols' 0.29/W would about double the source and drain resistance and move the lane's figures.

## Ports of `dhow_lane_top`

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| iph | input | photocurrent into the node, 1 to 11 uA, photodiode of 100 fF |
| ibias | input | 20 uA, sunk by the lane |
| clk | input | 20 MHz CMOS |
| rst_n | input | low restarts the search; it may rise once VDD and ibias are valid, as the lane then waits 14 clocks (0.7 us) for its bias before the first trial |
| en | input | high runs the lane, low powers it down (below) |
| dout, doutb | output | full swing, dout high for the high light level |
| done | output | high once the DAC code is final: on the 70th rising clk edge after rst_n and en are both high, so at most 3.5 us plus the logic's clock-to-output delay after that |

## Results

All figures below come from one run of `.ci/run` (`make test`: `make gds`, then `signoff run` on
`signoff/core.toml`, `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`) on a clean
clone of commit 14b34ca with an empty HOME and a copy of `shared/` beside it, at the five sign-off
corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V,
-40 C) and ff_hot (1.98 V, 85 C), with passives following the process. The run ended in
`SIGNOFF PASS` for the core, the lane with the array's rows and the crossings, with the five
planted faults caught, and exit 0, after 32 min 10 s on 8 cores with another simulation on the machine; the run of 95d1ba6, with
the same values, took 23 min 19 s (`doc/ci_time.md`). The worst corner is given. The
datasheet gives every row at every corner, with its curves.

Source: **extracted** means that the bench simulates the extraction of the drawn core
(`doc/layout.md`: capacitance only), with the limiter, DAC, comparator and bias still schematics
with estimated wire loads; **schematic** means a bench without the core, or, for the block
currents, one that opens the core up into its schematic cells (`benches/current.sp`); **model**
means the lane model (`doc/model.md`), its parameters taken in the same run and corner from block
runs on the extracted core.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Differential transimpedance | at least 70 dBOhm | 103.4 dBOhm | ff_hot | extracted |
| -3 dB bandwidth | at least 300 MHz | 425 MHz | ss_hot | extracted |
| Input noise, 1 kHz to 1 GHz | at most 90 nA (stretch 60) | 48.3 nA | ff_hot | extracted |
| TIA loop phase margin, lesser of main and dummy | at least 60 deg | 65.6 deg | ss_cold | extracted |
| Main TIA loop margin on the core alone (`signoff/core.toml`) | at least 60 deg | 65.7 deg | ss_cold | extracted |
| Core DRC (Magic and KLayout), LVS | zero errors, match | zero errors, match | | drawn core |
| Lane: PRBS-7 bits compared after calibration | at least 254 | 254 | every corner | extracted |
| Lane: bit errors | 0 | 0 | every corner | extracted |
| Lane: horizontal eye | at least 0.6 UI | 0.947 UI (0.966 at tt) | ss_cold | extracted |
| Power while receiving | at most 10 mW at tt | 3.83 mW | tt | extracted |
| Offset after calibration, 30 samples a corner, the larger of the dc search and the model | at most 0.6 uA | 0.233 uA | ss_cold | model and extracted |
| Threshold drift at the held code to the other supply and temperature ends, ibias through `bias_array` | at most 0.15 uA | 0.024 uA | ff_hot | extracted |
| Headroom, smallest Vds - Vdsat of the devices meant to be saturated, at 1 and 11 uA | at least 50 mV | 67 mV (common-mode tail) | ss_cold | extracted |
| Model bandwidth against the transistors', error | at most 10 % | 1.97 % | ff_cold | model and extracted |
| Model input noise against the transistors' `.noise`, 10 MHz to 1 GHz, error | at most 10 % | 0.53 % | ss_hot | model and extracted |
| Q at 1 uA peak-to-peak, PRBS-15 (stretch) | at least 7 | 9.49 (12.9 at ss_cold) | ff_hot | model alone; the transistor lane fails at 1 uA peak-to-peak at ss_cold (bit errors with no noise) |
| Start-up after a supply ramp | at most 5 us | 0.485 us | ss_cold | extracted |
| PA output common mode against the limiter's switching point | at most 50 mV | 6.7 mV | ff_hot | extracted |
| PA common-mode loop phase margin | at least 45 deg | 49.3 deg | ff_cold | extracted |
| PA common-mode loop margin at ff, -40 C, 1.98 V, high R and C | at least 45 deg | 50.4 deg | that crossing | extracted |
| Comparator settling at that crossing and at ss, -40 C, 1.98 V, high R and C | at most 375 ns | 324 ns | both | schematic |
| Start-up settled within the search's wake-up wait | at most 0.7 us | 0.485 us | ss_cold | extracted |
| TIA damping at tt, main and dummy | 0.65 to 0.85 | 0.699 and 0.715 | tt | extracted |
| Comparator filter settled before the search samples | at most 375 ns | 324 ns | ss_hot, ss_cold | schematic |
| Comparator offset sigma in the lane, 30 samples at tt | at most 2 mV | 1.50 mV | tt | extracted |
| DAC bit currents against their binary weights | at most 0.5 LSB | 0.0019 LSB | ss_cold | schematic |
| Supply current, main and dummy TIA, at tt | at most 0.7 mA each | 0.527 mA | tt | schematic |
| Supply current, post amplifier, at tt | at most 0.5 mA | 0.346 mA | tt | schematic |
| Supply current, limiter, at tt | at most 0.8 mA | 0.645 mA | tt | schematic |
| done high at the switch to PRBS-7 | 1 | 1 | every corner | extracted |
| Logic bench: failed checks in fifteen searches around the model | 0 | 0 | | model and RTL, Icarus |
| Reset test: output bits unknown from the first clock edge on | 0 | 0 | | model and RTL, Icarus |
| Flow: worst setup slack at the slow and fast corners, 5 % derate | at least 0 ns | 9.61 ns (the 10 ns bound on en) | ss_n40C_1v60 | routed logic |
| Flow: worst hold slack, same corners | at least 0 ns | 0.201 ns | ff_n40C_1v95 | routed logic |
| Flow: routing violations and unrouted nets | 0 | 0 | | routed logic |
| Array: worst lane's ibias from `bias_array` against 20 uA | at most 2 % | 0.33 % | ff_hot | schematic |
| Array: lane-to-lane ibias spread, 3 sigma, five samples at tt | at most 2 % | 1.31 % | tt | schematic |
| Array: other lanes' ibias while one lane wakes and sleeps | at most 0.2 uA | 0.106 uA | ff_hot | schematic |
| Array: woken lane's bias settled | at most 0.7 us | 0.354 us | ss_cold | schematic |
| Array: victim between neighbours in antiphase, bits, errors, eye (tt and ss_hot) | 254, 0, at least 0.6 UI | 254, 0, 0.936 UI | ss_hot | extracted |
| Array: powered-down lane's current from VDD | at most 1 uA at ff_hot | 0.012 uA | ff_hot | extracted |
| Array: en to done of a woken lane | at most 4 us | 3.50 us | | model and RTL, Icarus |
| Planted faults: the common-mode mirror's diode on the output side, outp beside the TIA's input, DAC bits 1 and 0 exchanged, the search never trying the LSB, one copy's cascode gate on the mirror line in `bias_array` | caught | all five caught, by `la_cm`, `tia_damping`, `dac_weight_error`, `logic_bench` and `array_bias_error` | | drawn core, schematic, logic |

The offset bench runs, in one ngspice process a mismatch sample, the search at dc on the
transistors (deciding on the first limiter stage, then the threshold left at dout with the
half-LSB cell on), a clocked bisection of the lane's own comparator, the DAC's bit currents and
the path's thresholds, and then the model's search on a 1010 light with those figures. The row
judges the larger of the two offsets: 0.171 uA (dc search, ff_cold) and 0.233 uA (model, ss_cold)
at worst. Before trim the offset reaches 0.96 uA (ff_cold).

The calibration holds over the range: with the code held and ibias taken from `bias_array`, the
threshold moves by at most 0.024 uA when the lane goes to the other supply end, the other
temperature end or both, so the worst residual and the drift together stay under 0.26 uA of the
0.6 uA allowed. The datasheet gives both per corner.

Per corner, from the same run (transistor figures from the extracted core, Q on the model). The Q
is the model's alone and is no margin of the transistor lane, which fails at 1 uA peak-to-peak at
ss_cold, with bit errors and no noise. The model's noise is compared over 10 MHz to 1 GHz, the band
it is fitted on, against the same band of the transistors' `.noise` (`doc/model.md`):

| Corner | Transimpedance | Bandwidth | Model bandwidth | Noise, 1 kHz to 1 GHz | Noise, 10 MHz to 1 GHz | Model, 10 MHz to 1 GHz | TIA PM | Damping, main | CM PM | Eye | Power | Code | Drift | Headroom | Q |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 104.9 dBOhm | 467 MHz | 460 MHz | 41.9 nA | 41.1 nA | 41.1 nA | 68.3 deg | 0.699 | 63.4 deg | 0.966 UI | 3.83 mW | 23 | 0.014 uA | 102 mV | 11.2 |
| ss_hot | 104.7 dBOhm | 425 MHz | 422 MHz | 41.6 nA | 40.9 nA | 41.1 nA | 66.9 deg | 0.665 | 77.3 deg | 0.958 UI | 2.83 mW | 23 | 0.018 uA | 116 mV | 11.4 |
| ss_cold | 106.3 dBOhm | 467 MHz | 463 MHz | 36.8 nA | 36.1 nA | 36.0 nA | 65.6 deg | 0.659 | 64.8 deg | 0.947 UI | 2.57 mW | 24 | 0.022 uA | 67 mV | 12.9 |
| ff_cold | 104.8 dBOhm | 532 MHz | 521 MHz | 42.5 nA | 41.6 nA | 41.4 nA | 69.0 deg | 0.717 | 49.3 deg | 0.974 UI | 5.12 mW | 23 | 0.017 uA | 77 mV | 10.6 |
| ff_hot | 103.4 dBOhm | 495 MHz | 489 MHz | 48.3 nA | 47.3 nA | 47.6 nA | 69.8 deg | 0.718 | 62.1 deg | 0.968 UI | 5.35 mW | 23 | 0.024 uA | 83 mV | 9.49 |

The transistors' noise from 1 kHz is the `noise` bench's; the band figures are both from the
model check's own block runs, which build the lane from its blocks with an ammeter at the DAC.

The model simulates PRBS-15 in 0.10 ms of CPU a bit in Verilator (its build takes about 20 s
more); the transistor lane took 692 s on average for its 4.45 us, 0.31 s a bit time, in the same
run: about 3000 times more.

On the schematic with estimated wire loads (the run on commit 19a8c68, before the core was drawn)
the bandwidth was 554 MHz at tt and 509 MHz at ss_hot, the noise 48.0 nA at tt, and the
common-mode margin 60.5 deg at ff_cold: the drawn wires load the TIA outputs and the PA outputs
more than the estimates did (`doc/layout.md`).

The damping row holds tt alone; at the other corners the phase-margin row holds the loop. The
lane's final code for the 6 uA average is 23 or 24 over the corners, against 24 at nominal.

The four crossings of the ranges (fast transistors hot at 1.62 V, slow transistors with low
passives, fast transistors with high passives, slow and cold at 1.98 V) meet every row that their
short benches feed, in one run of `make crossings` on commit e6c1282 on the extracted core
(`doc/crossings.md`). The worst figures there are 102.1 dBOhm, 418 MHz, 48.7 nA, 64.8 deg of TIA
margin, 50.9 deg of common-mode margin, 5.6 mV of common-mode error, 0.467 us of start-up and
324 ns of comparator settling.

## Use

`signoff` is a tool that the project needs: it is installed on the project's machines and is not
part of this repository. It judges every row of `signoff/dhow_lane.toml` and the locked limits it
includes, the drawn core in `signoff/core.toml`, and two crossings in
`signoff/dhow_lane_crossing.toml`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item is on the pending list, `signoff/pending`, which `make test` prints.
The list holds no row of the specification: every row is built and met. It holds the two
whole-array cases of `doc/array.md` that have not passed, the whole crosstalk case and the whole
array's run, which are make targets outside CI.

| Command | What it does |
|---|---|
| `make typ` | runs the row benches at the typical corner and prints their figures |
| `make test` | the project's test command: the pytest tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make signoff` | `signoff run` on every configuration |
| `make mc` | the offset, DAC and comparator benches over 30 fixed-seed mismatch samples at typical |
| `make model-check` | the lane model's bandwidth and noise against the transistors' at every corner (`doc/model.md`) |
| `make eye-long` | PRBS-15 at 1 uA peak-to-peak on the lane model with its noise, and Q, at every corner |
| `make sizing` | the device bench and the TIA sizing script |
| `make logic` | the logic bench around the lane model, with its reset test, in Icarus |
| `make flow` | `offset_search` through the stock OpenROAD flow on sky130_fd_sc_hd, on two cores, into `build/flow/`: worst setup and hold slack at the slow and fast corners, and routing violations |
| `make plots` | redraws the datasheet's plots in `doc/` from a signoff run's folders (`PLOT_RUN`, by default the last `make test`); needs matplotlib |
| `make stimulus` | writes `tests/cases/lane_light.spice`, `xtalk_light.spice` and `xtalk_whole_light.spice`, the generated lights of the lane and crosstalk benches |
| `make netlist` | writes the leaf netlists in `spice/` from the schematics in `xschem/` with xschem |
| `make crossings` | the short benches at the four crossings of the ranges, outside `make test` (`doc/crossings.md`) |
| `make array-op` | the whole `dhow_array` netlist at tt, from the supply ramp through its first microsecond, with every lane's supply and ibias (`doc/array.md`) |
| `make array-xtalk` | the whole crosstalk case at tt: a victim calibrating and receiving while one neighbour wakes and calibrates and the other receives in antiphase, all three with their logic (`doc/array.md`) |
| `make gds` | draws the core with `layout/core.tcl` in Magic into `build/layout/core.gds`; `make test` and `make signoff` run it first |
| `make layout` | `make gds`, then `signoff run signoff/core.toml`: Magic's and KLayout's DRC, LVS by netgen, the extraction and the core's own row (`doc/layout.md`) |
| `make layout-plot` | redraws `doc/core_layout.png` from the GDS |

CI runs `.ci/run`, which installs what it uses and calls `make test`. The Icarus plug-ins of
ngspice, Verilator, xschem, Magic, netgen, KLayout, OpenROAD with its flow scripts under
`$FLOW_HOME`, Yosys, the kit under `$PDK_ROOT` and `signoff` come with the machine; a C++
compiler for Verilator is installed if it is missing. matplotlib, which only `make plots` uses,
is not installed by CI (`python3 -m pip install matplotlib`).
