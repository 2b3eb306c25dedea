# The drawn core

`layout/core.tcl` draws the core (main TIA, dummy TIA, post amplifier, the dummy's reference
filter and the replica capacitors) in Magic, in batch. Every device is a cell from the kit's own
generators (`magic::gencell_makecell sky130::...`); the script places them and draws its own
wires, and writes `build/layout/core.gds`. Nothing it writes is committed. `make gds` runs the
script; `make layout` then runs `signoff run signoff/core.toml`, which gives Magic's and KLayout's
DRC, LVS by netgen, the extraction and the core's own row. `make layout-plot` redraws the picture
below from the GDS (`layout/plot.py`, with the kit's KLayout layer colours).

![the drawn core](core_layout.png)

## Floor plan

West to east: main TIA, the common-mode sense resistor r_sp, the PA, r_sn, the dummy TIA. The
VDD rail (metal1) runs along the top; the VSS rail (metal1 to metal3) runs under the devices, and
under it lies the strip of MIM capacitors (c_cm, c_pa_replica, c_pd_dummy, c_dac_replica, c_ref)
with r_ref, their top plates reached on metal4 and their bottom plates joined to the VSS rail in
metal3. Each TIA's power-down switch m_off stands above the VDD rail at the TIA's outer end, so
the core's outline is 77.55 um by 89.06 um; signoff gives 6906 um2 for its area.

In each TIA, R_F runs along the outer edge with fb at its top pad, level with the input device
and beside the in exit, and out reaches its bottom pad on a metal2 vertical in R_D's column,
3.6 um from the cell's outer edge. R_D stands beside R_F with its top pad (vdd_rd) just under
the VDD rail, clear of it. The source device sits under the VDD rail, the input device below
it and c_comp below that. The input device's sources are collected on a 1.2 um strap over the
device and run down a 1.2 um column 14.5 um from the cell's outer edge to the VSS rail, both in
metal2 and metal3, with via2 every 1 um along the column. The column also takes c_comp's bottom
plate and the device's ring.

m_off (pfet_01v8_hvt, 32/0.15 um in 8 fingers) sits above the rail directly over R_D. Inside the
TIA there is no room beside R_D's top end, and a switch further down would need VDD and en_n
brought past the input. The device is turned so that its fingers run east-west: the drain
fingers then carry two via1 each onto a 0.84 um metal2 strap that runs straight down over the
rail to four via1 on R_D's top pad, 7.4 um from the top drain finger, and two 0.5 um source
straps end on the rail. Its ring is tied on the side that lies on the rail, and its well is
joined to the source device's, which ends 0.4 um below. At L = 0.15 um the generator alternates
the gate pads between the west and east ends of the fingers, so both columns are strapped and
joined over the top finger, where en_n leaves on metal4.

In the PA, the input pair sits in the middle with its loads r_lp and r_ln above it, hanging from
the VDD rail, and the tail and trim devices under it. Under those lies the common-mode
amplifier with the replica inverter: the nfets in a row with their rings from y = 4 um, and the
common-mode loads and the replica pfet above them, so that vmir, vcmfb and vsw stay within a
few micrometres. A metal4 line down the PA's axis brings VDD to the rings of those pfets and to
m_repoff (pfet_01v8_hvt, 13/0.15 um in 2 fingers), which stands between the loads and the
replica pfet with its ring level with theirs and one well with both. Its drain, vdd_rep, runs
east on metal2 to the replica pfet's source and west on metal3, over vcmfb, to the loads'
sources. m_cmoff (0.42/0.15 um) sits under m_repoff between the nfet row and the VSS rail, its
drain on a 1.2 um metal2 stub to the via stack where vcmfb leaves for c_cm, so that vcmfb
gains only that stub and the device. The sense resistors r_sp and r_sn flank the PA, and their
bottom pads are joined by the cms line on metal4 at y = 3.05 um.

en_n is a 0.3 um line. It runs on metal4 above the VDD rail at y = 48.3 um from one m_off to
the other, and down the PA at x = 11 um on metal4 to y = 13 um, east of the pair's input
tracks, so that it crosses none of them and only the outn and vref tracks near the PA's east
end. From there it reaches m_repoff's upper gate row on metal3, and m_cmoff's gate in metal1
from m_repoff's lower gate row, under the cms line. It stays away from iin, fb, iref and fbd.

Layers: metal1 inside the devices and in the rails, metal2 for the source, drain and gate straps
and short wires, metal3 for long verticals and the port exits, metal4 for the wires to the
capacitors' top plates, the cms line, VDD down the PA's axis and en_n.

## Matching

- **PA input pair.** Twelve units of 5/0.35 um, one finger each, in the order A B B A A B B A A B
  B A (A = m_inp, B = m_inn), so that both devices have their centroid on the PA's axis, with a
  shorted dummy unit at each end. Neighbouring units share their guard ring. Gates, drains and
  the common source are collected on metal2 tracks over the row.
- **Tail and trim.** m_tail and m_trim (80/0.25 um in 16 fingers each) are mirror images about
  the PA's axis, the tail on the west. At L = 0.25 um the generator alternates the gate pads
  between the rows above and below the fingers, so both rows are strapped and joined on each
  device's outer side. Their drains meet on one metal2 strap at the axis, where vtail rises on
  metal3 to the pair; their sources reach their rings at the outer ends, where the rings are
  tied into the VSS rail.
- **Common-mode amplifier.** m_cmp and m_cmn (3/0.5 um lvt) sit on either side of the axis in
  the same orientation, each in its own ring tied to the rail on the side facing the other, and
  the loads m_cmld and m_cmlo sit above them in the same way, sharing a ring on the axis. Each
  pair device's drain carries a metal2 strap up to its load (vmir on m_cmp's side, vcmfb on
  m_cmn's), so both see the same wiring. The loads' sources are joined on one metal2 strap
  before vdd_rep reaches them, so both sit on the same node.
- **The two TIAs.** One cell `tia`, placed as drawn for the main TIA and as its mirror image
  about the PA's axis for the dummy, so the two R_F resistors (0.69 x 38.2 um), the input and
  source devices, R_D, m_off, c_comp and the source returns are the same shapes in mirrored
  surroundings. The wires from each TIA's output to the PA side are drawn alike on both sides
  (metal2 to x = +-16.5, metal3 down to y = 21.2). Below that the main's goes on to the PA's inn
  track and the dummy's on metal4 to r_ref and c_pa_replica.
- **The 100 fF capacitors.** The core holds one: c_pd_dummy, the replica of the photodiode on the
  dummy's input. The main TIA's 100 fF is the photodiode itself, outside the core, so there is no
  second capacitor to match it in shape; the dummy's input wire carries a metal4 line to the
  capacitor strip that the main's does not.
- **PA loads and sense resistors.** r_lp and r_ln, and r_sp and r_sn, are placed symmetrically
  about the PA's axis.

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Where |
|---|---|---|
| iin, fb | metal3 | west edge: the main TIA's input exit at y = 39.77, and fb from R_F's top pad 0.8 um above it |
| iref, fbd | metal3 | east edge, mirrored |
| outp, outn, vbn | metal3 | north edge, at x = -14, +14 and -5.15 |
| vbp | metal2 | the line along the north edge, over the VDD rail |
| en_n | metal4 | north edge, at x = +7, a stub from the en_n line at y = 48.3 |
| cms, cmr | metal3 | side by side inside the PA at (-2.02, 4.3) and (-1.22, 4.3), cmr on m_cmp's gate pad |
| VDD, VSS | metal1 | the rails |

The north ports end at y = 49.5 um, the PA's top edge; the two m_off stand 3.8 um higher at the
core's outer ends. cms and cmr sit together because the lane joins them (the common-mode sense
closes on the common-mode amplifier's input), and that node is high-impedance: with both taken
to the north edge on long metal3 wires the PA's common-mode loop lost 12 deg at ff_cold
(`doc/failures.md`). fb sits beside iin (and fbd beside iref) for a like reason: the lane joins
them, and that join is part of the TIA's input node, which no extraction of the core contains.

Inner nets that the benches probe are labelled too (vtia_main, vtia_dummy, vref in the top cell,
and xpa_vsw, xpa_vtail under the names that the flat extraction gives them), so that they keep
their names under a layout fault.

## Checks

`make layout` on this drawing (commit 626ba36, with the power-down devices, run on the work tree
that became that commit) ended in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, LVS matched by netgen (35 devices and 13 ports), and the row on the core
alone, `core_tia_phase_margin` (the main TIA's loop with the bench's own bias,
`benches/core_loop.sp`), at 65.7 deg (ss_cold) to 69.3 deg (ff_cold) over the five corners,
67.2 deg at tt. The drawing of 7bff4e5, before the power-down devices, gave 65.8 to 69.4 deg.
Antenna and density rules are not run (signoff notes them as not run). Every bench of
`signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml` that includes the core simulates
this extraction: capacitance only, as the kit's Magic extracts no inductance and wire resistance
only where a cell asks for "rc".

## The source return

Each TIA's input device returns its 0.5 mA through the strap and column described above. The
return was checked once with Magic's resistance extraction on the flattened core of the drawing
of 7bff4e5 (on its working tree before it was committed), in `magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`:

```
gds read build/layout/core.gds
load core
flatten core_flat
load core_flat
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice
```

Each figure is the mean drop over the input device's eight source terminals in the resulting
netlist, with 0.5 mA shared equally among them, divided by 0.5 mA and solved on the VSS network
alone. The same extraction and reduction on the drawing of ddbaa7a give the 26.9 ohm of its
single 0.3 um metal2 line.

| From the source terminals to | ddbaa7a | 7bff4e5 |
|---|---|---|
| the VSS port | 26.9 ohm | 12.9 ohm |
| the rail under the return | 25.8 ohm | 11.8 ohm |

About 10 ohm of these figures lies inside the kit's generated transistor, in the diffusion
contacts and local interconnect of each source strip, which the drawing does not change. From
the source strips' metal1 the drawn return (via1s, strap and column) is 1.7 ohm to the rail and
2.8 ohm to the VSS port, of which the column is 1.1 ohm. The dummy's return gives the same
figures. The power-down devices leave the return as it was: the same extraction and reduction
on this drawing give the same 12.9 ohm to the VSS port. The benches keep capacitance-only
extraction, so none of them sees this resistance.

## The power-down switch's drain

m_off's drain path to R_D was checked with the same extraction on this drawing. The mean drop
over m_off's eight finger terminals to R_D's terminal, with the current shared equally among
them, divided by that current and solved on the vdd_rd network alone, is 38.5 ohm in both TIAs.
Of this, about 14.6 ohm lies inside the generated transistor, between the finger terminals and
the drain fingers' metal1, and about 22 ohm in R_D's head, which the extraction lumps into one
resistor from R_D's terminal to the first metal (21.9 ohm from R_D's terminal to the VDD rail in
the drawing of 7bff4e5, where the rail lay on the pad). The drawn part, the via1s, the strap and
the metal2 down to R_D's pad, is about 1.9 ohm, 1.6 % of m_off's 0.12 kOhm. The benches do not
see any of it.

## What the extraction changed

From the 2e2dc77 run against the schematic with estimated wire loads (the 19a8c68 run), on the
same circuit:
the bandwidth fell from 554 to 459 MHz and at ss_hot from 509 to 418 MHz, mostly from the
wires between the TIAs and the PA and from the PA's outputs to the north edge; the TIA's damping
moved from 0.696 to 0.717; the PA's common-mode loop at ff_cold moved from 60.5 to 52.0 deg.

On this drawing, `signoff sim signoff/dhow_lane.toml` of `ac`, `loop` and `dc` at tt and ff_cold
gave the figures below, against the schematic without wire loads (`ac` and `loop` with
`--schematic`, which does not run `dc`) and against the drawing of 7bff4e5, which had the PA
devices of ddbaa7a and no power-down devices.

| Figure | tt | ff_cold | schematic, tt | schematic, ff_cold | 7bff4e5, tt | 7bff4e5, ff_cold |
|---|---|---|---|---|---|---|
| bw_mhz | 467.0 | 531.7 | 581.9 | 654.1 | 466.6 | 530.5 |
| pm_deg | 68.3 | 69.0 | 68.9 | 69.3 | 68.4 | 69.1 |
| pm_cm_deg | 63.4 | 49.3 | 69.5 | 57.4 | 63.7 | 49.7 |
| damping | 0.699 | 0.717 | 0.695 | 0.705 | 0.701 | 0.719 |
| la_cm_mv | 0.95 | 1.22 | | | 1.16 | 1.57 |

The power-down devices cost the common-mode loop 0.3 deg at tt and 0.4 deg at ff_cold already in
the schematic (69.8 and 57.8 deg before them), and the drawing takes from the schematic what it
took before, 6.1 deg at tt and 8.1 deg at ff_cold. Against the drawing of 7bff4e5, the same flat
extraction gives outp 0.09 fF more, outn 0.17 fF, vtia_main 0.08 fF, vtia_dummy 0.04 fF, cms
0.03 fF and vcmfb 0.7 fF (0.4 fF of it to vdd_rep), and iin, fb, iref and fbd nothing. en_n
carries 21.5 fF, 19.5 fF of it to VDD, VSS and the two vdd_rd nets.

The common-mode loop keeps 49.3 deg at ff_cold against the row's 45. Most of what the drawing
takes from it is on the sense node. In scratch ngspice runs of that loop deck with one net's
wiring capacitors removed from the extraction of 7bff4e5, cms (4.3 fF, about 2.2 fF of it the
28 um line between r_sp and r_sn and 1.8 fF their bottom heads) gives 3.6 deg back, the PA
outputs (17 fF each) 2.4 deg, vmir (2.9 fF) 1.9 deg and cmr (0.8 fF) 0.8 deg, while removing
vcmfb's wiring (37 fF beside c_cm) costs 2.0 deg.

The TIA's source return and R_F placement of 7bff4e5 cost 0.3 MHz of bandwidth and 0.3 deg of
phase margin at tt in these capacitance-only benches, against a scratch drawing with the
previous TIA and this PA: out carries 2.4 fF more for the vertical to R_F's bottom pad, fb
0.4 fF more for its wire to the port beside iin, and iin 0.2 fF more.
