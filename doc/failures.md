# Design failures

Each entry is a failure met while designing, with its cause and fix.

## PA tail crushed by the input pair

The first PA (lvt pair of 20 um at 0.25 mA a side, 3.6 kOhm loads) left its tail at 64 mV, and
the common-mode loop saturated with its output at 1.19 V. Cause: nfet_01v8_lvt at L = 0.35 um
still has a threshold near 0.53 V, so 12.5 uA/um needs 0.71 V of V_GS, while the TIA output that
drives the pair sits at 0.78 V. Fix: the pair is 30 um at 5 uA/um, the PA runs at 0.3 mA, and the
loads are 6.3 kOhm, so that they still drop 0.95 V to the limiter's switching point. The tail now
has 0.16 V, and the common mode lies within 2 mV of the switching point at tt.

## Input device sized without the Miller share of C_gd

Sized by section 2.2.3 of the reference as written, the input device came out near 48 um with
R_F of 10.9 kOhm: 100.2 dBOhm and 45.2 nA of input noise in the core. Cause: in nfet_01v8, C_gd
is 65 % of C_gg, and A0 C_gd is the largest capacitance at the input, which the reference's
simplified damping and bandwidth neglect. Fix: the sizing script adds A0 C_gd to C_T, which moves
the optimum to 28 um with R_F of 15.6 kOhm: 103.3 dBOhm and 38.9 nA (`doc/tia_sizing.md`).

## Start-up slower than the reset release

The start-up bench settled 0.435 us after its supply ramp, while the lane bench released rst_n
0.4 us after its ramp. Cause: the DAC's gate bias vbd settles last, and the TIA output follows the
DAC current. The PA common-mode loop's 0.5 pF and the dummy's 50 kOhm filter came next. Fix: the
common-mode capacitor and the filter resistor were halved and both ramps are 0.1 us, but the
first full run still settled in 0.555 us at ss_hot and 0.512 us at ss_cold, because vbd carries
about 8 pF of long unit gates charged by the 20 uA reference. The rule for rst_n is now stated on
the port: low for at least 0.7 us after VDD and ibias are valid. The lane bench releases rst_n
exactly there (0.8 us), done still rises at 3.58 us before the switch to PRBS-7 at 3.7 us, and
the row `startup_before_reset` holds the start-up to 0.7 us. With power-down (commit 626ba36) the
wait moved into the logic: the search waits 14 clocks (0.7 us) after rst_n or en rises, and the
lane bench releases rst_n with its supply at 0.1 us.

## DAC LSB low and spread

The first DAC's LSB was 4.5 % low, with a sigma of 13 % over mismatch. Cause: the drain-voltage
error of two mirror copies in series, then the 2 um pfet pair feeding the unit replicas. Fix: a
pfet pair of 16 by 1 um of its own and 78 unit replicas on vbd. The LSB is 0.2504 uA at tt with a
sigma of 6.3 %, most of it from the fixed 2 by 0.5 um nfet reference.

## DAC output capacitance

The first DAC put 27.6 fF on the TIA input at code 24. Cause: 0.5 um units and wide bit switches.
Fix: minimum-width units and switches sized for a 7 mV drop, 21.4 fF. The dummy TIA carries a
21 fF MIM capacitor as its replica.

## DAC noise above its share

The DAC adds 38 nA rms at code 24 against a planned share of 20 nA. Cause: the long units of
nfet_01v8 have an excess noise factor near 2. Degeneration and cascodes were tried in scratch
decks and lost either noise or compliance within 0.4 V of headroom. Not fixed: the lane's input
noise is 47.5 nA at tt against the 90 nA limit and the 60 nA stretch.

## DAC compliance at the hot corners

Each unit keeps its current within 0.82 % from 0.4 to 1.0 V at tt, but 1.13 to 1.20 % at ss_hot
and ff_hot, beyond the 1 % aimed at. Cause: the soft knee of one long device near 0.4 V. Not
fixed in this cut. The TIA input sits near 0.8 V, well above the knee.

## Co-simulated logic run twice

A deck with both a `.tran` card and `run` in its control block ran two analyses, and the second
found the Icarus simulation already spent (0 inputs and outputs). Fix: every deck that contains
the logic runs exactly one analysis.

## Comparator hysteresis

The first comparator showed 4.3 mV of hysteresis. Cause: its NAND output latch loaded the two
StrongARM outputs differently in each state. Fix: inverter buffers between the StrongARM and a
NOR latch.

## Comparator offset

The first input pair (15 um2 of nfet_01v8_lvt) gave an offset sigma of 3.1 mV. Cause: the pair
alone gave about 1.9 mV, and the latch nfets at L = 0.15 um added the rest. Fix: a 30 um2 pair
and latch nfets of 4 by 0.3 um. The sigma is 1.87 mV over 30 samples at tt.

## Comparator filter loaded by the pair

Decisions took 1.3 ns, and a step settled in 424 ns with the clock running. Cause: the pair's gate
charge pulled the second filter node down by about 0.25 V at each evaluation. Fix: 50 fF MIM
capacitors returned to the internal evaluation clock cancel the kickback and serve as the second
filter capacitor, and a self-timed reset holds the StrongARM in reset once it has decided.

## Comparator ripple against settling

Two RC sections cannot both keep the 250 MHz ripple below 1 mV peak-to-peak differential and
settle within the 8 clocks that the search waits. Below 1 mV, settling takes at least about 320 ns
for an ideal filter and about 450 ns for a real ladder. Choice: settling within the wait (324 ns
at tt) with 3.1 mV of ripple, about 0.03 uA at the input.

The first filter (60 and 180 kOhm) then settled in 424 ns at ss_hot and at two crossings, past
the 375 ns between a code change and the deciding edge. Cause: the high-resistance corner slows
both sections by about 15 %, and the settling figure moves in whole clock periods. Fix: both
resistors 20 % lower (48 and 144 kOhm). The filter now settles by 324 ns at every corner and
crossing (row `comp_settle`), with at most 9.6 mV of ripple at ff_cold, about 0.1 uA at the
input.

## TIA input device sized at the wrong current density

The first sizing took the device figures at 11.25 uA/um, while the built 28 um device ran at about
18 uA/um, and its sweep let the TIA current grow with the width although the pfet source holds it
fixed. Cause: one device-bench point, chosen before the TIA current was known. Fix: the device
bench runs over 6 to 50 uA/um, and the sweep holds the TIA's 0.498 mA, judging each width with the
figures of its own density. The optimum moved to 14.5 um, and the device is now 16 um, within
0.4 % of it, with R_F of 18.6 kOhm (`doc/tia_sizing.md`).

## TIA loops overdamped, the dummy most

The main TIA's loop had a damping of 0.85 and the dummy's 1.28 at tt, against 0.71. Cause: in
nfet_01v8 the Miller term A0 C_gd of equation 2.4 dominates, so the damping grows with the square
root of the amplifier's gain-bandwidth, and the dummy, which drives only its reference filter,
had about half the main TIA's output capacitance. Fix: a 20 fF MIM capacitor at each TIA output
and a 67 fF MIM replica of the post amplifier's input at the dummy's output. Both loops are now
near 0.71 at tt.

## PA common-mode loop margin at fast and cold

The PA common-mode loop had 42 degrees of margin at ff, -40 C, 1.98 V with high resistance and
capacitance, against the project's 45, and 43 degrees at the sign-off corner ff_cold once the TIA
was resized. Cause: the fast, cold corner raises the common-mode amplifier's gain, and the loop's
unity-gain frequency came close to the PA's output pole. Fix: the dominant-pole capacitor doubled
to 0.49 pF, which halves the unity-gain frequency. The loop now has at least 60 degrees at every
corner and crossing, and start-up does not move, because the PA outputs follow the TIA and vbd
there, not this loop (`doc/crossings.md`).

## Limiter above its current budget

The limiter drew 1.69 mA at tt against its budget of 0.8 mA, and no row saw it. Cause: its
inverters were sized for speed alone, and each pseudo-differential stage conducts at its switching
point. Fix: every device scaled to 0.35, which keeps each stage's g_m over C, with the PA's replica
inverter scaled to match. The two load nfets that would fall below the minimum width are each two
0.15 um devices in series: a single longer device has a lower threshold in this kit than the main
nfets, and at ss and -40 C the stage then lost half its gain or came close to latching. The
limiter now draws 0.59 mA at tt (row `current_la`), with a stage gain of 2.9 to 3.5 over the
corners.

## PA junction perimeters at half

The four multi-finger devices of the PA (the input pair, the tail and the trim device) carried
drain and source perimeters at half the kit's formula for their finger count, found when the
schematics replaced the hand-written netlist. Cause: the perimeter of one diffusion strip was
written where the sum over the strips belonged. Fix: the schematics take the kit symbols' formula
for every device. On the first netlist this moved the bandwidth from 526.72 to 526.51 MHz, the
noise from 47.289 to 47.278 nA and the common-mode margin from 59.288 to 59.259 deg at tt.

## Common-mode loop margin lost to the sense wires once drawn

On the first extraction of the drawn core the PA's common-mode loop had 48.3 deg at ff_cold and
48.8 deg at the crossing ff, -40 C, 1.98 V with high R and C, against 60.5 and 61.2 on the
schematic, still above the 45 of the row. Cause: cms and cmr were both taken to the north edge,
about 75 um of metal2 and metal3 on the node that r_sp and r_sn (40 um of 0.35 um poly each)
hold at high impedance, which the lane closes from cms to cmr. That added a pole near the loop's
crossover. Fix: cmr runs down from the common-mode amplifier's gate and cms up from the sense
resistors' joint to two port pads side by side inside the PA, so the lane joins them over a
short wire. The margin came back to 52.0 deg at ff_cold and 52.5 at that crossing (`loop` on the
extraction, tt and ff_cold, signoff sim in build/me/loop2 and build/me/cross_loop).

## Two-level probes into the drawn core

With the core drawn, the dc bench stopped with "RHS invalid" at every corner. Cause: it probed
v(xlane.xcore.xpa.vsw) and xpa.vtail, nets inside the PA inside the core inside the lane. The
extraction is flat, with inner nets named xpa_vsw and xpa_vtail, and signoff renames a probe's
path only for a core instance at the deck's top level (loop and ac probe xcore.vtia_main and
work). Fix: the dc bench probes xlane.xcore.xpa_vsw and xpa_vtail, and the layout labels those
two nets in the top cell under those names, so that they keep them when LVS does not match (a
layout fault). The schematic alone (`signoff sim --schematic`) no longer runs that bench.

## A layout fault that LVS would pass

The first layout fault planned, R_F drawn at twice its length, is caught by LVS here:
netgen compares a resistor's length and width (38.2 against 39.6 um was reported as a mismatch,
and 0.69 against 0.35 um in width). The planted layout fault is therefore a wire, which LVS does
not see: outp also taken out on the west edge beside the main TIA's input exit, 0.57 fF from
outp to iin in the extraction. From iin to outp the gain is about 55 (half of the 170 kOhm
transimpedance over the TIA's input resistance R_F/(1 + A0), an estimate from the ac figures),
so this is positive feedback worth roughly a negative 30 fF at the input: the main loop's damping at tt fell from
0.717 to 0.632 and its phase margin at ss_cold from 66.2 to 59.1 deg (signoff sim of loop in a
patched copy). In a scratch run of the loop deck, 1 fF between outp and iin gave 57.6 deg at tt
and 4 fF gave 21.7 deg: the PA's outputs must be kept away from the TIA's input.

## First DRC of the drawn core

The first full drawing of the core had 54 errors in Magic's full rules. Causes and fixes:
- Devices that share a guard ring side (the PA pair's units, the common-mode loads) each tied
  their ring in metal1, and the two rows of contacts met at the shared corner closer than the
  contact spacing: only one of each pair of neighbours ties the shared ring now.
- A metal3 joint from a capacitor's bottom plate to the VSS rail and a neighbouring capacitor's
  edge came within 1.34 um of a MIM plate and 0.3 um of other metal3: each bottom plate now
  reaches the rail through its own metal3 beyond the contact tab, and c_pa_replica moved east.
- Vias without the one-sided metal enclosure, unused gate pads below metal1's minimum area, and
  notches where two wires met end to end: the via helper draws the enclosing pads, the
  generator draws gate pads only on the rows in use, and the wires overlap at their joints.
All were found by Magic's DRC in the drawing script's own runs before the first signoff run, which
passed DRC (Magic and KLayout) and LVS.

## The comparator's offset in the lane

Bisected in the lane through the first limiter stage, the comparator's offset had a sigma of
2.74 mV over the 30 samples at tt, against 2 mV, where the comparator alone on its ramp had given
1.91 mV. Each bench draws its own samples, and the figure had been taken from the one that
happened to pass. Scratch runs of the comparator alone over one set of draws showed that its
40 um input pair, not the latch, sets the offset. The pair is now 80 um and the latch nfets
8 um, and the second filter resistor is shorter so that the larger gate keeps the filter's
settling: 1.32 mV in the lane in the clean-clone run of `.ci/run` on commit f117fc5
(`doc/attempts/comp_offset_sigma.md`).

## Clocked decisions at reltol 1e-3

The first clocked bisection of the comparator loosened reltol to 1e-3 for its short transients,
to save time. Its sigma came out at 4.03 mV against 2.74 mV at 1e-4: a StrongARM deciding on a
mV-level input integrates small currents, and the integration error decided some of the steps.
The bench keeps the sign-off's 1e-4, and one sample gave the same offset at 1e-5 and with a 10 ps
step cap.

## Dc thresholds from a transient

To save operating points, the block runs first found the path's thresholds as steps of one
transient, stopped and resumed, with 60 to 150 ns for each step to settle. At ss_cold the first
limiter stage was still recovering from the post amplifier's 1 uA step after 300 ns, a secant
step took the wrong sign, and the run printed no threshold; in another sample switching the dac
off inside the transient moved the thresholds by tens of nA for microseconds, because the dac's
bias line settles that slowly after a switch. The thresholds, the dac's bit currents and the search
now come from operating points. Only the comparator's bisection runs as a transient, from an
operating point at the first stage's threshold, with steps of a few nA.

A secant search for the first stage's threshold also jumped 41 nA away from a converged point,
where two nearly equal points gave a poor slope. Newton steps with the gain from the first pair
of points replaced it.

## Placement density below the core's use

The flow's first configuration set a placement density of 0.4 for `offset_search` in its 60 um
die, and global placement stopped with GPL-0302: the target lay below the share of the core
that the cells already take. The flow now keeps its default of 0.6, and the cells take about
43 % of the core.

## A false path on the asynchronous reset

The first constraints declared every path from rst_n false. That removes the one check on the
wire into the reset synchroniser, which may then be of any length. rst_n now keeps a bound of
10 ns with `-ignore_clock_latency` in place of its recovery check, and has no removal check,
because the synchroniser's first stage may go metastable on it. The bound, not the logic's own
paths, now sets the flow's worst setup slack.

## Wide long copies that the kit's bins do not cover

The first copy for vbp was one device of 40 bank units, W = 16.8 um and L = 16 um with 40 fingers.
Under ngspice's hsa compatibility mode, which the project's runs need, it stopped with "could not
find a valid modelname": the bins are chosen by the total width, and at L = 16 um none reaches
16.8 um. W = 3.36 um with 8 fingers was binned, but at ss and ff its current a finger differed
from the single unit's by 4 %. Fix: the copy is eleven devices of W = 0.84 um, L = 4 um with two
fingers each, about 20 uA, whose ratio to the bank stays within 3.6 to 3.7 units a finger over the
corners. Their gate area is a twentieth of a copy made of L = 16 um units, so the bank still
settles within the start-up budget: with 80 units of copy on ibias, start-up at ss_hot took
0.62 us against the 0.7 us row.

## Common-mode loop margin lost to a wider common-mode pair

With the common-mode pair on nfet_01v8_lvt at W = 8 um, so that its tail kept 70 mV at ss,
-40 C, 1.62 V, the PA common-mode loop's phase margin on the schematic fell to 23 deg at ff_cold
and 41 deg at tt. Cause: the pair's gate capacitance on the sense resistors (about 57 kOhm)
brings that node's pole towards the crossover, and the wider, shorter trim device raised the
loop gain. Fix: the pair at W = 3 um and the common-mode tail at a quarter of the bias diode's
width (3 to 4 uA), which gives 58 deg at ff_cold on the schematic and leaves the tail 67 mV.

## A control variable named temp

The drift bench first looped over its temperatures with `foreach temp ...`. Every pass printed
"bad type given for option temp", which fails the bench. Cause: ngspice passes a control variable
whose name is an option's to the simulator as that option, and the loop's string value is not a
number. Fix: the loop variable is `heat`, and `option temp = $heat` sets the temperature.

## Common-mode loop margin with the wide tail

With the PA devices of ddbaa7a first drawn, the common-mode loop had 47.6 deg at ff_cold
against 57.8 deg on the schematic and the row's 45. Cause: the wide tail and trim took the
place of the common-mode amplifier, which moved under them, while its loads stayed at the VDD
rail, so vmir ran 33 um on metal4 (6.4 fF); the cms line and the sense resistors' heads carry
another 4 fF on the high-impedance sense node. Fix: the common-mode loads and the replica pfet
sit above the common-mode nfets under the tail, cmr is the pair's gate pad beside cms, and the
cms line is on metal4. vmir is 2.9 fF and the margin 49.7 deg at ff_cold (`loop` on the
extraction, `doc/layout.md`). Not fixed further: the cms line spans the 28 um between r_sp and
r_sn, which flank the input pair.

## Power-down headers of pfet_01v8 leaked at ff_hot

The first power-down switches were pfet_01v8 at L = 0.15 um. With en low at ff_hot, each TIA's
switch (32 um) leaked 0.50 uA and each limiter stage's (40 um) 0.43 uA, 3.7 uA for the lane
against the 1 uA budget. Cause: subthreshold current of short, wide standard-threshold devices at
1.98 V and 85 C. Fix: the switches are pfet_01v8_hvt of the same size, 0.14 and 0.18 nA each, at
about 1 mV more drop at tt.

## A held vcmfb drew current through the common-mode amplifier

With vcmfb held at VSS during power-down and the common-mode loads on VDD, 0.6 uA at ff_hot ran
from VDD through the loads and m_cmp into vcmtail, and from there through m_cmn into the held
vcmfb. Fix: the loads hang from the replica's switched supply, vdd_rep, so the path opens with
the replica.

## The comparator leaked most of the off budget

A transient of the powered-down lane at ff_hot drew 0.87 uA, nearly all of it in the
comparator: its evaluation driver (12 and 6 um at L = 0.15 um) and the self-timed reset and
latch gates keep VDD across an off device. A DC operating point hid this, because it leaves the
StrongARM metastable with a crowbar current (3.4 uA at tt). Fix: an hvt header on the whole
comparator, open while en is low; the lane then draws 9 nA from VDD at ff_hot (`lane_off`).
The lane_off bench runs en high for the first clocks, so that the comparator decides once before
its clock stops.

## The bias decayed for a millisecond after en fell

With only the lane's copy in bias_array opened, the bank of 80 DAC-unit diodes emptied its own
gates through its subthreshold current, and vbp rose as slowly, so the TIA sources kept most of
their current for hundreds of microseconds. Fix: the bias cell takes en and en_n and pulls
ibias and vbn to VSS and vbp to VDD while en is low. The woken lane's bias then starts from
those rails and settles in 0.32 us at tt (`array_wake`).

## One Icarus design per ngspice process

A second d_cosim instance of the search in one deck stopped with "This VVP simulation has
already run and can not be reused", and two instances of a Verilator shim built by ngspice's
vlnggen crashed ngspice. Cause: the Icarus shim keeps one vvp design in its process. Fix: the
logic's kit cells and bridges are their own subcircuit, `logic_pins`, with the event nodes as
ports, and a bench of several lanes runs one `search_array` (one offset_search a lane) in one
co-simulation (`spice/dhow_array.spice`, `benches/array_xtalk_whole.sp`).

## bias_array's first sizes

Copies of 34 um2 gave about 3 % of spread at 3 sigma, because pfet_01v8_lvt mismatches more than
the plan assumed (10.9 mV um in the kit's `models_global.spice`); they are 42/5 um (210 um2),
0.9 to 1.3 % at tt. A copy switch at L = 0.35 um leaked 0.6 uA at ff_hot while open; at 0.5 um it
leaks 61 nA. Without a slope on the switch's gate, opening and closing one copy moved the other
lanes' ibias by 0.6 uA; an RC of about 20 ns on the gate and decoupling on the shared gate
lines brought it to 0.1 uA. A bare 20 uA source as the reference's sink let the operating point
run off to megavolts at ss_cold, so the benches draw the reference through a sink that falls off
below 0.1 V, as a transistor sink does. The array_wake transient uses Gear integration: with the
trapezoidal rule the woken lane's current rang by 1 % from point to point.

## The lane's transient a fifth slower behind the power-down headers

With the power-down headers, the lane deck at tt took 588 s alone against 472 s for the lane of
commit acdcada on the same day. Cause: each limiter stage's header (about 0.1 kOhm) and the few
tens of fF on the stage's switched supply made a node of a few picoseconds that the limiter's
switching kept moving, so the time step shrank. Fix: 0.5 pF of MOS capacitance on each stage's
switched supply; the same deck then took 482 s. The same capacitor behind the comparator's header
was tried and left out: it held vdd_comp up after en fell, cmp drifted through mid-supply, and
the logic's input buffer drew 7.8 uA at ff_hot.

## The lane at 1 uA peak-to-peak at ss_cold

A transistor run of the lane outside the project's benches, at ss_cold with the code held at the one
that the lane's own search finds there and PRBS-7 at 1 uA peak-to-peak about 6 uA without noise,
made bit errors on dout, while the post amplifier's and the first limiter stage's outputs stayed
open. Dc sweeps of the light up and down cross at the same light, so nothing latches. Cause: at this
corner the later limiter stages do not follow so small a first-stage output. The project missed it
because Q is taken on the model at the post amplifier's output, the model's limiter resolves any
sign, and no transistor bench sends data below the specification's swing of 10 uA peak-to-peak. Fix:
none in the circuit, because no binding row asks for 1 uA peak-to-peak. The README, the datasheet
and the model document say that the stretch row's Q is the model's alone. That run was not repeated
here.
