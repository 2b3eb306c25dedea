# CI time

`.ci/run` runs the pytest tests, draws the core (`make gds`, about 4 s), then `signoff run` on
`signoff/core.toml`, `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`, each bench run
in its own process with one thread, as many at once as the machine has cores; the flow runs on
two. The figures below are from one run of `.ci/run` on a clean clone of commit d9edc84 with an
empty HOME and a copy of `shared/` beside it, on an 8-core machine that ran nothing else. Every
bench that includes the core simulates its extraction.

| Bench or check | Configuration | Runs | Time a run, mean | Time a run, longest | All runs |
|---|---|---|---|---|---|
| lane | dhow_lane | 5 (one a corner) | 324 s | 374 s (eye post-processing included) | 27.0 min |
| offset (block runs, the model's search in Icarus) | dhow_lane | 150 (30 samples at 5 corners) | 19.5 s | 27.0 s | 48.8 min |
| comp_timing | dhow_lane | 5 | 49.2 s | 52.8 s | 4.1 min |
| eye_long (block runs, PRBS-15 in Verilator) | dhow_lane | 5 | 26.0 s | 26.9 s | 2.2 min |
| flow (OpenROAD, two cores) | dhow_lane | 1 | 99 s | 99 s | 1.7 min, 3.3 CPU minutes |
| model_check (block runs, the ac bench, the model in Icarus) | dhow_lane | 5 | 13.9 s | 16.0 s | 1.2 min |
| startup | dhow_lane | 5 | 13.4 s | 14.3 s | 1.1 min |
| dac_check | dhow_lane | 5 | 6.2 s | 7.2 s | 0.5 min |
| current | dhow_lane | 1 (tt) | 13.0 s | 13.0 s | 0.2 min |
| logic (twelve searches on the model in Icarus) | dhow_lane | 1 | 10.4 s | 10.4 s | 0.2 min |
| ac, noise, loop, dc | dhow_lane | 5 each | 1.6 to 3.7 s | 4.5 s | 0.8 min |
| comp_timing, loop | dhow_lane_crossing | 2 each | 52.5 s and 5.4 s | 52.7 s | 1.9 min |
| core_loop, DRC (Magic and KLayout), LVS, extraction | core | 5 and 1 each | | | under 0.5 min |
| faults: la_cm (dc), tia_damping (loop), dac_weight_error (dac_check), logic_bench (logic), in patched copies | dhow_lane | 4 | | | 20 s, signoff's own figure |
| **Total** | | 212, the fault reruns and the layout checks | | | **about 91 CPU minutes** |

The time of a run is taken from its run folder, from its first file to its last, so it is wall
time; with no more runs than cores each run had a core to itself, so it is close to its CPU time,
though runs slow one another down when all eight cores are busy. The whole of `.ci/run` took
12 min 49 s; the benches of `signoff/dhow_lane.toml` took 679 s, signoff's own figure for its spec
check. `comp_check`, `cosim_check` and `device` feed no row and are not run by `signoff run`;
`comp_check` is in `make mc`.

The same circuits ran about a third slower on the same kind of machine on earlier days: the
clean-clone run of commit f117fc5 took 16 min 46 s, its lane 530 s a corner on average and
577 s at most, its offset bench 24.8 s a run, about 120 CPU minutes in all. The logic bench and
the flow, new since then, add about 3.5 CPU minutes.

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
and by a third between the two clean-clone runs above. The lane deck took 19 CPU minutes a corner
as first committed on this machine and 32 on a slower machine of the same kind (1.7 times). At
that ratio to the slower of the two runs above, the longest lane run would take about 16 minutes
there, under signoff's 30-minute stop, and the whole of CI about 29 minutes: within the 30-minute
aim, with little to spare. This is an estimate from this machine's figures; no run was made on a
slower machine.
