# The 32-lane array

`dhow_array` (`spice/dhow_array.spice`, hand-written SPICE) is 32 lanes with one shared bias
reference, one clock and one reset. Everything that sets a lane's threshold stays inside the lane:
each lane has its own bias cell, DAC, comparator and search, and the array shares only a current.

```
 ibias 20 uA out --> [bias_array] --20 uA each--> lane 0 ... lane 31 ibias
                       ^ en[31:0] opens a lane's copy
 clk 20 MHz --> [clkbuf_4] --> 4 x [clkbuf_4], one per 8 lanes --> clk of each lane
 rst_n      --> [buf_4]    --> 4 x [buf_4]                     --> rst_n of each lane
 en[k], iph[k] --> lane k --> dout[k], doutb[k], done[k]
 lane k = dhow_lane + its logic's kit cells (logic_pins); the 32 searches run in one co-simulation
```

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one pair for the array |
| ibias | input | 20 uA drawn out of the pin; the pin sits 1.0 V below VDD at tt and 1.17 V below at ss_cold (0.45 V) |
| clk | input | 20 MHz CMOS, shared |
| rst_n | input | low restarts every lane's search, shared; it may rise once VDD and ibias are valid |
| en[31:0] | input | high runs lane k, low powers it down |
| iph[31:0] | input | photocurrent of lane k, 1 to 11 uA, photodiode of 100 fF |
| dout[31:0], doutb[31:0] | output | as for the lane; dout low and doutb high while en is low |
| done[31:0] | output | as for the lane, on the 70th rising clk edge after rst_n and en[k] are both high |

## Rules

- ibias is drawn out of the array, as the reference is a pfet diode. The sink must hold its 20 uA
  down to 0.45 V, where the pin sits at ss, -40 C and 1.62 V.
- rst_n and every en may rise as soon as VDD and ibias are valid. A lane whose en rises waits 2
  clocks in its synchroniser and 14 more (0.7 us) for its bias, then searches for 54 clocks; done
  follows en within 3.5 us (`array_wake_time`). Its light must carry the 1010 training from en's
  rise until its done.
- en may change at any time, also in the middle of a search; en low resets the search.
- A lane may be woken or powered down while the others receive: its neighbours' ibias moves by at
  most 0.2 uA (`array_wake_excursion`), and a lane receiving between two neighbours in antiphase
  keeps 0 errors (`array_xtalk`).

## Shared bias

`bias_array` (`xschem/bias_array.sch`) mirrors the reference into 32 cascoded copies of 20 uA with
no nfet fold, because a fold's drain would move with the whole supply range and put the drift of
DR14 in front of every lane (DR21). Each copy drives one lane's ibias pin, which sinks the
current into the lane's bank of 80 DAC-unit diodes, so a drop along the array's VSS changes no
lane's current.

| Device | Size | Reason |
|---|---|---|
| mp_ref, mp_copy[31:0] | pfet_01v8_lvt 42/5 um, 2 fingers | 210 um2 at 0.3 V of overdrive for 0.9 to 1.3 % of spread at 3 sigma; the kit's lvt pfet mismatches 10.9 mV um |
| mp_cascode_ref, mp_cascode[31:0] | pfet_01v8_lvt 32/0.5 um, 4 fingers | Vdsat of 0.08 to 0.15 V, so that the copies stay saturated into a lane pin at 0.92 V at ss_hot |
| r_cascode | res_high_po 0.35 by 10 um | the reference's own 20 uA sets the cascode gate 0.22 V below the mirror gate at tt |
| msw_ref, msw[31:0] | pfet_01v8_lvt 8/0.5 um | switch between copy and cascode, where it has 1.2 V of drive or more; 11 to 32 mV at 20 uA, 61 nA while open at ff_hot |
| xinv_en[31:0], r_edge, c_edge | kit inverter, 50 kOhm, 0.4 pF | about 20 ns on each switch gate, so that a copy's channel charge reaches the shared lines slowly |
| cm_decap, cc_decap | lvt MOS capacitors, about 50 and 13 pF | decoupling of the shared gate lines to VDD |

Every copy is its own instance with its own mismatch draw. The block draws about 0.66 mA at tt.

## Power-down

en low powers a lane down, so that an unused lane draws leakage only:

- its copy in `bias_array` opens, and its bias cell pulls ibias and vbn to VSS and vbp to VDD;
- hvt pfet switches open the TIAs' drain loads, each limiter stage, the PA's replica inverter
  with the common-mode amplifier's loads, and the comparator; vcmfb is held at VSS;
- dout is held low and doutb high by the output gates (nor2 and nand2 in place of inverters);
- the search is held in reset and its clock stops at an AND with en, so that the lane's clock
  tree stands still while the array's clock runs.

With en low at ff_hot the lane draws 0.012 uA from VDD (`lane_off`), and its open copy leaks
61 nA from the array's supply. The search's flops run in Icarus and are not in that figure; the plan
puts their leakage at about 0.25 uA at 85 C, which leaves the lane under 1 uA.

## Clocks after calibration

Once done rises, the kit clock gate inside `offset_search` stops the search's flops and the
comparator, which takes its clock from the gate's output (`comp_clk`). 32 StrongARMs and 32 sets
of flops then no longer switch on the same edge during data (DR23). The lane's power while
receiving is 3.83 mW at tt (`power`), against 3.91 mW with the clock running in the run of commit
e6c1282. The difference also holds the lane's other changes since then (the power-down switches
and the output gates), so it is not the gate's saving alone; the gate's own switching and the
search's flops run in Icarus and are not in either figure.

## Benches

`dhow_array` carries estimated wires until the array is drawn: each lane's straps from the
array's rails (0.5 ohm a side) and its ibias route from `bias_array` (lane k at k + 1 pitches of
met3, 17.6 ohm and 18 fF a pitch). The array's rails themselves are modelled in the benches: one 150 um lane pitch of a
40 um met5 strap per segment, on the kit's `sky130_fd_pr__res_generic_m5` (27.5 mOhm/sq typical in
the kit's `parameters_res_nom.spice`, 0.10 ohm a pitch). `array_bias` and `array_wake` feed the
rails from both ends of the array, with `bias_array` at the near end; fed from one end only, the
far lane's VSS would rise by about 115 mV at tt. `array_xtalk` gives eight lanes one bond wire of
1 nH and 0.1 ohm to each rail. Each lane's ibias route is 150 um of met3 a pitch. The lane's 150 um
pitch is an estimate: the drawn core is 77.6 um wide, and the DAC, comparator, logic and bias sit
beside it.

| Bench | What it runs | Row | Limit |
|---|---|---|---|
| `array_bias` | DC: bias_array into the 32 lanes' bias cells on the rails; the rest of each lane as a current source of 2.04 mA in proportion to its ibias | `array_bias_error`: worst lane against 20 uA, every corner | 2 % |
| | the same, five fixed-seed mismatch samples at tt | `array_bias_spread`: 3 sigma over the 32 lanes, each sample | 2 % |
| `array_wake` | transient: lane 31 woken at 0.1 us and powered down at 1.1 us, the other 31 running | `array_wake_excursion`: largest move of another lane's ibias | 0.2 uA |
| | | `array_wake_settle`: the woken lane's ibias within 1 % and its vbn, vbp, vbd within 5 mV | 0.7 us |
| `drift` | the lane's drift bench with its ibias from copy 31 of bias_array over the longest route | `threshold_drift` | 0.15 uA |
| `array_xtalk` | a victim lane at the code its search finds at 6 uA, between two neighbours whose TIA, PA, limiter, DAC and drivers run with the complement of its light; 29 copies each into one diode; one bond wire for lanes 0 to 7; 0.75 us | `array_xtalk_bits`, `_errors`, `_eye` at tt and ss_hot | 254, 0, 0.6 UI |
| `lane_off` | one lane with en low and the clock running, 2 us | `lane_off` at ff_hot | 1 uA |
| `array_wake_time` | eight lane models in Icarus, woken at eight phases of the clock | `array_wake_time` | 4 us |

The limit of 0.2 uA on the excursion comes from the offset budget: a lane's threshold moves with
its ibias by at most the DAC's full scale of 15.9 uA times the fractional change, so 1 % of 20 uA
moves it by 0.16 uA, which with the worst residual after calibration (0.283 uA) and the worst
threshold drift (0.023 uA) stays within the specification's 0.6 uA.

## Results

From the clean-clone run of `.ci/run` on commit 14b34ca (`SIGNOFF PASS`), at the five corners; the
spread is over five fixed-seed mismatch samples at tt, and the crosstalk rows run at tt and
ss_hot. Every figure is on the schematic of `bias_array`, the bias cells and the lane's other
blocks, with the drawn core's extraction where a bench includes the core (`array_xtalk`,
`lane_off`, `drift`).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Worst lane's ibias against 20 uA (`array_bias_error`) | at most 2 % | 0.08 % | 0.06 % | 0.10 % | 0.15 % | 0.33 % |
| Spread, 3 sigma over the 32 lanes, worst of five samples (`array_bias_spread`) | at most 2 % | 1.31 % | | | | |
| Other lanes' ibias while one lane wakes and sleeps (`array_wake_excursion`) | at most 0.2 uA | 0.097 uA | 0.099 uA | 0.085 uA | 0.099 uA | 0.106 uA |
| Woken lane's bias settled (`array_wake_settle`) | at most 0.7 us | 0.319 us | 0.352 us | 0.354 us | 0.297 us | 0.294 us |
| Threshold drift with ibias through bias_array (`threshold_drift`) | at most 0.15 uA | 0.0139 uA | 0.0178 uA | 0.0217 uA | 0.0168 uA | 0.0237 uA |
| Victim's errors in 254 bits between neighbours in antiphase (`array_xtalk_errors`) | 0 | 0 | 0 | | | |
| Victim's horizontal eye (`array_xtalk_eye`) | at least 0.6 UI | 0.9718 UI | 0.9359 UI | | | |
| Powered-down lane's current from VDD (`lane_off`) | at most 1 uA | | | | | 0.012 uA |
| en to done of a woken lane, on the model (`array_wake_time`) | at most 4 us | 3.50 us | | | | |

The five spread samples at tt read 1.05, 1.04, 1.31, 1.04, 0.94 %. The spread at the other corners is printed
without mismatch and is not judged; no mismatch run was made there.

The crosstalk bench at the three corners that CI leaves out, run once with
`signoff sim signoff/dhow_lane.toml array_xtalk --corner ss_cold,ff_cold,ff_hot` on commit 626ba36
(the lane without the 0.5 pF behind each limiter stage's header that 8277500 adds): 0 errors in
254 bits at each, eyes of 0.9474, 0.9700 and 0.9678 UI, codes 24, 23 and 23, 347 to 386 s a corner
with five simulations on the machine.

An off lane's own supply carries the figure above; its open copy in `bias_array` leaks 61 nA at
ff_hot from the array's supply, and its bias cell holds ibias at VSS against that leakage.

## Whole-array run

`make array-op` simulates `spice/dhow_array.spice` as written, at tt, from the supply ramp
through the first microsecond (`benches/array_op.sp`), and prints every lane's supply current
through its strap and its ibias through its route. It has no complete run. The whole array on
transistors needs more than 11 GB in ngspice, most of it taken before the analysis begins, and
the runs made on this machine (24 GB) ended early:

| Commit | Light | Ended | Seen |
|---|---|---|---|
| 626ba36 | 1010 on every lane | killed by the kernel for memory at 11.1 GB, about 7 minutes in | other simulations were running |
| 8757971 | 1010 on every lane, no event-node history (`esave none`) | crashed at start (segmentation fault) | |
| d607cc3 | 1 uA on every lane, lane 31 powered down | killed by the kernel for memory at 11.2 GB after 25 minutes, within the transient | a CI run was using the other cores |

A 20 ns version of the deck, run once before commit 626ba36 with an earlier draft of
`bias_array`, parsed, passed its operating point and wrote every lane's strap and route current
(4 min 50 s); it showed no more than the start of the supply ramp. The top netlist is therefore checked for its connections and its
operating point only, and every figure of the array above comes from the benches' slices. A
complete run needs a machine with more memory or a run with nothing else on the machine and
more time than this work had.

## Whole crosstalk case

`make array-xtalk` runs `benches/array_xtalk_whole.sp` at tt: the victim (lane 4) and its east
neighbour calibrate together on 1010 from the release of rst_n at 0.1 us, the east one in
antiphase, and receive PRBS-7 from 3.7 us; the west neighbour is held powered down until 4 us and
then wakes and calibrates on its own 1010 light, while the victim receives. The three searches
run in one co-simulation (`search_array` with three lanes), on the slice of
`benches/array_slice.spice`.

Its one complete run, on commit 626ba36 (before the 0.5 pF behind each limiter stage's header),
took 96 minutes of one core with other simulations on the machine. It failed:

- the victim's and the east lane's done were high at 3.7 us;
- the victim's dout, compared with PRBS-7 over 2290 bits, gave 1152 errors, and its eye was 0.42
  UI over the first 254 bits. dout toggled over the first 0.25 us of the PRBS, mostly low, and
  stayed low from about 3.95 us to the end of the record at 8.4 us;
- the west lane's wake was not measured: the deck compared done with `{vdd/2}` in its control
  section, which ngspice does not evaluate there, and wrote neither done nor dout of the
  neighbours. Commit d607cc3 measures done against the supply and writes both.

The cause is not known. The CI bench `array_xtalk`, with the victim at the code of a dc search
and no logic running, meets its rows at every corner. A shortened run of the deck of d607cc3, to 4.4 us
and on the lane with the 0.5 pF behind each limiter stage's header, wrote the lanes' done and the
victim's code (`signoff sim` at tt, 57 minutes of one core alongside a CI run). There the victim's
search ended at code 24 with done high at 3.7 us, as did the east lane's, and over 340 bits from
3.7 us the victim had 0 errors and an eye of 0.959 UI, the last 0.4 us of them after the west
neighbour woke at 4 us; the west lane's dout went high while its search waited, as it should with
code 0. The 626ba36 run had failed before the wake, from the start of the PRBS, so the two runs
differ in the lane's circuit (the limiter's decoupling) and not only in the deck. The whole case
to 8.4 us on the present circuit, with the west lane's search and the victim's PRBS after it, has
not been run.
