# CI time

`.ci/run` runs the pytest tests, draws the core (`make gds`, about 4 s), then `signoff run` on
`signoff/core.toml`, `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`, each bench run
in its own ngspice process with one thread, as many at once as the machine has cores. The figures
below are from one run of `.ci/run` on a clean clone of commit 2e2dc77 with an empty HOME and a copy
of `shared/` beside it, on an 8-core machine that ran nothing else. Every bench that includes the
core simulates its extraction.

| Bench or check | Configuration | Runs | Time a run, mean | Time a run, longest | All runs |
|---|---|---|---|---|---|
| lane | dhow_lane | 5 (one a corner) | 520 s | 569 s (eye post-processing included) | 43.3 min |
| offset | dhow_lane | 150 (30 samples at 5 corners) | 20.6 s | 38.2 s | 51.6 min |
| comp_check | dhow_lane | 30 (samples at tt) | 29.6 s | 35.5 s | 14.8 min |
| comp_timing | dhow_lane | 5 | 53.5 s | 58.5 s | 4.5 min |
| startup | dhow_lane | 5 | 19.5 s | 20.1 s | 1.6 min |
| current | dhow_lane | 1 (tt) | 13.3 s | 13.3 s | 0.2 min |
| ac, noise, loop, dc | dhow_lane | 5 each | 1.5 to 5.9 s | 7.5 s | 1.3 min |
| comp_timing, loop | dhow_lane_crossing | 2 each | 47.8 s, 5.7 s | 48.7 s | 1.8 min |
| core_loop | core | 5 | 1.1 s | 1.3 s | 0.1 min |
| DRC (Magic and KLayout), LVS, extraction | core | 1 each | | 11 s (DRC) | 0.3 min |
| faults: la_cm (dc, 5 corners) and tia_damping (loop, tt) in patched copies | dhow_lane | 2 | 7 to 9 s from patch to last log | | 0.3 min |
| **Total** | | 224 and the layout checks | | | **about 120 min** |

The time of a run is taken from its run folder, from the deck's writing to the log's last line, so
it is wall time. With no more runs than cores, each single-threaded run had a core to itself, so
this is close to its CPU time. The whole of `.ci/run` took 16 min 14 s of wall time; the benches
of `signoff/dhow_lane.toml` took 893 s, signoff's own figure for its spec check. The faults ran
after the spec, each patching a copy, drawing the core there with `make gds` (2 s) and rerunning
its row alone. `dac_check`, `cosim_check` and `device` feed no row and are not run by
`signoff run`.

The lane deck is the longest run. As first committed it took 19 CPU minutes a corner on this
machine and 32 on a slower machine of the same kind, where it passed signoff's 30-minute run limit.
After the deck's settings were changed (`doc/attempts/lane_deck_cpu.md`) it took 5.5 to 8 minutes
a corner on the schematic in the clean-clone runs of issue 6. On the extracted core it took 520 s
on average and 569 s at most in this run: the extraction adds about a hundred capacitors to the
circuit, and this machine's own spread from run to run is about 35 %, so the two effects were not
separated. At the 1.7 times longer run times measured on the slower machine the longest lane run
would take about 16 minutes there, within signoff's 30-minute limit but past the aim of 15 set in
issue 6. The comparator's 30 mismatch samples carry only the offset ramp (about 30 s a sample);
the comparator's offset will move into the offset bench's own samples when that bench bisects the
comparator itself, which takes the 14.8 minutes of `comp_check` out of CI.

Run times on this machine vary from run to run with nothing else running on it. The clean-clone
runs of issue 6 took 11 min 18 s (19a8c68), 12 min 45 s (2fec395), 15 min 52 s (edbb3d7), 16 min 7 s
and 16 min 54 s (853128c) on the schematic, with 86 to 117 CPU minutes of runs. This run on the
extracted core took 16 min 14 s and about 120 CPU minutes. At 1.7 times, a slower machine of the
same kind would need about 28 minutes for the whole of CI on 8 cores: within the 30-minute aim, but
with little to spare. This is an estimate from this machine's figures; no run was made on a slower
machine. The model benches and the flow come on top; the offset bench's restructuring with the
model (DR9) is where their time has to come from.
