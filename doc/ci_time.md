# CI time

`.ci/run` runs the pytest tests, draws the core (`make gds`, about 4 s), then `signoff run` on
`signoff/core.toml`, `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`, each bench run
in its own process with one thread, as many at once as the machine has cores. The figures below
are from one run of `.ci/run` on a clean clone of commit f117fc5 with an empty HOME and a copy of
`shared/` beside it, on an 8-core machine that ran nothing else. Every bench that includes the
core simulates its extraction.

| Bench or check | Configuration | Runs | Time a run, mean | Time a run, longest | All runs |
|---|---|---|---|---|---|
| lane | dhow_lane | 5 (one a corner) | 530 s | 577 s (eye post-processing included) | 44.2 min |
| offset (block runs, the model's search in Icarus) | dhow_lane | 150 (30 samples at 5 corners) | 24.8 s | 37.9 s | 61.9 min |
| comp_timing | dhow_lane | 5 | 60.2 s | 70.0 s | 5.0 min |
| eye_long (block runs, PRBS-15 in Verilator) | dhow_lane | 5 | 31.4 s | 34.4 s | 2.6 min |
| startup | dhow_lane | 5 | 23.3 s | 27.2 s | 1.9 min |
| model_check (block runs, the ac bench, the model in Icarus) | dhow_lane | 5 | 18.9 s | 25.3 s | 1.6 min |
| dac_check | dhow_lane | 5 | 5.7 s | 7.3 s | 0.5 min |
| current | dhow_lane | 1 (tt) | 22.6 s | 22.6 s | 0.4 min |
| ac, noise, loop, dc | dhow_lane | 5 each | 1.8 to 5.9 s | 7.9 s | 1.2 min |
| comp_timing, loop | dhow_lane_crossing | 2 each | | | 57 s for both, signoff's own figure |
| core_loop, DRC (Magic and KLayout), LVS, extraction | core | 5 and 1 each | | | under 0.5 min |
| faults: la_cm (dc), tia_damping (loop), dac_weight_error (dac_check), in patched copies | dhow_lane | 3 | | | 21 s, signoff's own figure |
| **Total** | | 351 and the layout checks | | | **about 120 min** |

The time of a run is taken from its run folder, from its first file to its last, so it is wall
time; with no more runs than cores each run had a core to itself, so it is close to its CPU time,
though runs slow one another down when all eight cores are busy. The whole of `.ci/run` took
16 min 46 s; the benches of `signoff/dhow_lane.toml` took 908 s, signoff's own figure for its spec
check. `comp_check`, `cosim_check` and `device` feed no row and are not run by `signoff run`;
`comp_check` is in `make mc`.

The offset bench now carries the comparator's mismatch samples and the model's search. The block
runs take most of a run: a first operating point on the same header gives the nodesets for the
forty or so operating points that follow, which cut each from 150 to 400 iterations to a few
dozen, and the five short transients of the comparator's bisection take about 1 s each. Before
the nodesets and with the comparator bisected in a stopped transient, the same bench averaged
38.6 s a run under load and the whole run took 20 min 10 s (the clean-clone run of fae2031,
which failed on one sample whose threshold search did not converge). With the nodesets, and
still with `.noise` in every sample, it averaged 27.9 s and the whole run took 17 min 52 s
(d050504).

Run times on this machine vary from run to run with nothing else running on it, by about 35 %.
The lane deck took 19 CPU minutes a corner as first committed on this machine and 32 on a slower
machine of the same kind (1.7 times). At that ratio the longest lane run would take about 17
minutes there, and the whole of CI about 28.5 minutes: within the 30-minute aim, with little to
spare. This is an estimate from this machine's figures; no run was made on a slower
machine.
