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
metal3. The core is 77.5 um by 85.3 um; signoff gives 6615 um2 for its area.

Layers: metal1 inside the devices and in the rails, metal2 for the source, drain and gate straps
and short wires, metal3 for long verticals, metal4 for the wires to the capacitors' top plates
and two that cross others (vmir, vcmfb).

## Matching

- **PA input pair.** Twelve units of 5/0.35 um, one finger each, in the order A B B A A B B A A B
  B A (A = m_inp, B = m_inn), so that both devices have their centroid on the PA's axis, with a
  shorted dummy unit at each end. Neighbouring units share their guard ring. Gates, drains and
  the common source are collected on metal2 tracks over the row.
- **The two TIAs.** One cell `tia`, placed as drawn for the main TIA and as its mirror image
  about the PA's axis for the dummy, so the two R_F resistors (0.69 x 38.2 um), the input and
  source devices, R_D and c_comp are the same shapes in mirrored surroundings. The wires from
  each TIA's output to the PA side are drawn alike on both sides (metal2 to x = +-16.5, metal3
  down to y = 21.2). Below that the main's goes on to the PA's inn track and the dummy's on metal4
  to r_ref and c_pa_replica.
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
| iin, fb | metal3, metal1 | west edge: the main TIA's input exit, and R_F's bottom pad |
| iref, fbd | metal3, metal1 | east edge, mirrored |
| outp, outn, vbn | metal3 | north edge, at x = -14, +14 and -5.15 |
| vbp | metal2 | the line along the north edge, over the VDD rail |
| cms, cmr | metal3 | side by side inside the PA at (-11.0, 4.3) and (-10.2, 4.3) |
| VDD, VSS | metal1 | the rails |

cms and cmr sit together because the lane joins them (the common-mode sense closes on the
common-mode amplifier's input), and that node is high-impedance: with both taken to the north
edge on long metal3 wires the PA's common-mode loop lost 12 deg at ff_cold (`doc/failures.md`).

Inner nets that the benches probe are labelled too (vtia_main, vtia_dummy, vref in the top cell,
and xpa_vsw, xpa_vtail under the names that the flat extraction gives them), so that they keep
their names under a layout fault.

## Checks

`signoff run signoff/core.toml` on this layout, in the clean-clone run of `.ci/run` on commit
2e2dc77, ended in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full
rules, LVS matched by netgen, and the row on the core alone, `core_tia_phase_margin` (the main
TIA's loop with the bench's own bias, `benches/core_loop.sp`), at 68.7 to 72.4 deg over the five
corners. Antenna and density rules are not run (signoff notes
them as not run). Every bench of `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`
that includes the core simulates this extraction: capacitance only, as the kit's Magic extracts
no inductance and wire resistance only where a cell asks for "rc".

The figures on the extraction are in the README's results table, each labelled.

## What the extraction changed

From the 2e2dc77 run against the schematic with estimated wire loads (the 19a8c68 run), on the
same circuit:
the bandwidth fell from 554 to 459 MHz and at ss_hot from 509 to 418 MHz, mostly from the
wires between the TIAs and the PA and from the PA's outputs to the north edge; the TIA's damping
moved from 0.696 to 0.717; the PA's common-mode loop at ff_cold moved from 60.5 to 52.0 deg.
