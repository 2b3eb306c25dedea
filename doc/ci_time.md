# CI time

`.ci/run` runs the pytest tests, draws the core (`make gds`, about 4 s), then `signoff run` on
`signoff/core.toml`, `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`, each bench run
in its own process with one thread, as many at once as the machine has cores; the flow runs on
two. The figures below are from one run of `.ci/run` on a clean clone of commit e6c1282 with an
empty HOME and a copy of `shared/` beside it, on an 8-core machine that ran nothing else. Every
bench that includes the core simulates its extraction.

| Bench or check | Configuration | Runs | Time a run, mean | Time a run, longest | All runs |
|---|---|---|---|---|---|
| lane | dhow_lane | 5 (one a corner) | 377 s | 408 s (eye post-processing included) | 31.4 min |
| offset (block runs, the model's search in Icarus) | dhow_lane | 150 (30 samples at 5 corners) | 23.5 s | 31.0 s | 58.6 min |
| comp_timing | dhow_lane | 5 | 46.4 s | 47.8 s | 3.9 min |
| drift (a search and 13 bisections at most, each of 12 operating points) | dhow_lane | 5 | 33.7 s | 62.7 s (tt, with eight moves) | 2.8 min |
| eye_long (block runs, PRBS-15 in Verilator) | dhow_lane | 5 | 30.4 s | 32.6 s | 2.5 min |
| flow (OpenROAD, two cores) | dhow_lane | 1 | 97 s | 97 s | 1.6 min, 3.2 CPU minutes |
| startup | dhow_lane | 5 | 17.8 s | 20.9 s | 1.5 min |
| model_check (block runs, the ac bench, the model in Icarus) | dhow_lane | 5 | 16.9 s | 18.3 s | 1.4 min |
| headroom | dhow_lane | 5 | 6.0 s | 7.9 s | 0.5 min |
| dac_check | dhow_lane | 5 | 4.5 s | 5.2 s | 0.4 min |
| current | dhow_lane | 1 (tt) | 13.2 s | 13.2 s | 0.2 min |
| logic (twelve searches on the model in Icarus) | dhow_lane | 1 | 9.5 s | 9.5 s | 0.2 min |
| ac, noise, loop, dc | dhow_lane | 5 each | 1.9 to 5.1 s | 5.5 s | 1.0 min |
| comp_timing, loop | dhow_lane_crossing | 2 each | 43.1 s and 5.1 s | 43.8 s | 1.6 min |
| core_loop, DRC (Magic and KLayout), LVS, extraction | core | 5 and 1 each | | | under 0.5 min |
| faults: la_cm (dc), tia_damping (loop), dac_weight_error (dac_check), logic_bench (logic), in patched copies | dhow_lane | 4 | | | 18 s, signoff's own figure |
| **Total** | | 222, the fault reruns and the layout checks | | | **about 110 CPU minutes** |

The time of a run is taken from its run folder, from its first file to its last, so it is wall
time; with no more runs than cores each run had a core to itself, so it is close to its CPU time,
though runs slow one another down when all eight cores are busy. The whole of `.ci/run` took
14 min 31 s; the benches of `signoff/dhow_lane.toml` took 794 s, signoff's own figure for its spec
check. `comp_check`, `cosim_check` and `device` feed no row and are not run by `signoff run`;
`comp_check` is in `make mc`.

Against the clean-clone run of commit d9edc84 (12 min 49 s, about 91 CPU minutes), the lane took
377 s a corner instead of 324 s and the offset bench 23.5 s a run instead of 19.5 s, with the bias
of DR14 (eleven more devices, a bank of 80 units on ibias) and the lvt limiter; the drift and
headroom benches add 3.3 CPU minutes. Benches whose circuits did not change ran as fast as then
or faster (comp_timing 46.4 s against 49.2 s), so the day was not a slow one.
The clean-clone run of commit f117fc5, on a slower day, took 16 min 46 s, its lane 530 s a corner.

The offset bench now carries the comparator's mismatch samples and the model's search. The block
runs take most of a run: a first operating point on the same header gives the nodesets for the
forty or so operating points that follow, which cut each from 150 to 400 iterations to a few
dozen, and the five short transients of the comparator's bisection take about 1 s each. Before
the nodesets and with the comparator bisected in a stopped transient, the same bench averaged
38.6 s a run under load and the whole run took 20 min 10 s (the clean-clone run of fae2031,
which failed on one sample whose threshold search did not converge). With the nodesets, and
still with `.noise` in every sample, it averaged 27.9 s and the whole run took 17 min 52 s
(d050504).

Run times on this machine vary from run to run with nothing else running on it, by about 35 %,
and by a third between the clean-clone runs of f117fc5 and d9edc84. The lane deck took 19 CPU
minutes a corner as first committed on this machine and 32 on a slower machine of the same kind
(1.7 times). At that ratio to this run, the longest lane run would take about 11.6 minutes there,
well under signoff's 30-minute stop, and the whole of CI about 25 minutes. Should that machine
also meet a day as slow as f117fc5's, about a third slower again, CI would take about 32 minutes,
over the 30-minute aim; the offset bench's 150 runs are most of it. These are estimates from this
machine's figures; no run was made on a slower machine.
