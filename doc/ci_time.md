# CI time

`.ci/run` runs the pytest tests, draws the core (`make gds`, about 4 s), then `signoff run` on
`signoff/core.toml`, `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`, each bench run
in its own process with one thread, as many at once as the machine has cores. The figures below
are from one run of `.ci/run` on a clean clone of commit d050504 with an empty HOME and a copy of
`shared/` beside it, on an 8-core machine that ran nothing else. Every bench that includes the
core simulates its extraction.

| Bench or check | Configuration | Runs | Time a run, mean | Time a run, longest | All runs |
|---|---|---|---|---|---|
| lane | dhow_lane | 5 (one a corner) | 548 s | 597 s (eye post-processing included) | 45.6 min |
| offset (block runs, the model's search in Icarus) | dhow_lane | 150 (30 samples at 5 corners) | 27.9 s | 42.6 s | 69.8 min |
| comp_timing | dhow_lane | 5 | 56.3 s | 64.0 s | 4.7 min |
| eye_long (block runs, PRBS-15 in Verilator) | dhow_lane | 5 | 33.3 s | 36.2 s | 2.8 min |
| startup | dhow_lane | 5 | 26.9 s | 31.5 s | 2.2 min |
| model_check (block runs, the ac bench, the model in Icarus) | dhow_lane | 5 | 17.1 s | 20.2 s | 1.4 min |
| dac_check | dhow_lane | 5 | 7.3 s | 9.4 s | 0.6 min |
| current | dhow_lane | 1 (tt) | 21.1 s | 21.1 s | 0.4 min |
| ac, noise, loop, dc | dhow_lane | 5 each | 2.1 to 5.5 s | 7.9 s | 1.2 min |
| comp_timing, loop | dhow_lane_crossing | 2 each | | | 58 s for both, signoff's own figure |
| core_loop, DRC (Magic and KLayout), LVS, extraction | core | 5 and 1 each | | | under 0.5 min |
| faults: la_cm (dc), tia_damping (loop), dac_weight_error (dac_check), in patched copies | dhow_lane | 3 | | | 21 s, signoff's own figure |
| **Total** | | 351 and the layout checks | | | **about 130 min** |

The time of a run is taken from its run folder, from its first file to its last, so it is wall
time; with no more runs than cores each run had a core to itself, so it is close to its CPU time,
though runs slow one another down when all eight cores are busy. The whole of `.ci/run` took
17 min 52 s; the benches of `signoff/dhow_lane.toml` took 975 s, signoff's own figure for its spec
check. `comp_check`, `cosim_check` and `device` feed no row and are not run by `signoff run`;
`comp_check` is in `make mc`.

The offset bench now carries the comparator's mismatch samples and the model's search. The block
runs take most of a run: a first operating point on the same header gives the nodesets for the
forty or so operating points that follow, which cut each from 150 to 400 iterations to a few
dozen, and the five short transients of the comparator's bisection take about 1 s each. Before
the nodesets and with the comparator bisected in a stopped transient, the same bench averaged
38.6 s a run under load and the whole run took 20 min 10 s (the clean-clone run of fae2031,
which failed on one sample whose threshold search did not converge).

Run times on this machine vary from run to run with nothing else running on it, by about 35 %.
The lane deck took 19 CPU minutes a corner as first committed on this machine and 32 on a slower
machine of the same kind (1.7 times). At that ratio the longest lane run would take about 17
minutes there, and the whole of CI about 30 minutes: at the limit of the 30-minute aim, with
nothing to spare. This is an estimate from this machine's figures; no run was made on a slower
machine.
