# CI time

`.ci/run` runs the pytest tests, draws the core (`make gds`, about 4 s), then `signoff run` on
`signoff/core.toml`, `signoff/dhow_lane.toml` and `signoff/dhow_lane_crossing.toml`, each bench run
in its own process with one thread, as many at once as the machine has cores; the flow runs on
two. signoff queues the benches of the locked rows first, in the order of the limits file, then
the project's rows in the order of `signoff/dhow_lane.toml`, so the array's crosstalk and drift
rows head the project's rows. Every bench that includes the core simulates its extraction.

The last clean-clone run, of commit 95d1ba6 (the array's docs on top of 14b34ca, the same
benches), took 23 min 19 s, with one single-thread simulation on the machine for its first 14
minutes: the benches of `signoff/dhow_lane.toml` 1226 s by signoff's own figure, about 155 CPU
minutes in all, the lane 483 s a corner on average (513 s at most) and the offset bench 29.4 s a
run. Every value matched the runs below.

The table is from the run of `.ci/run` on a clean clone of commit 8277500 with an empty HOME
and a copy of `shared/` beside it, on an 8-core machine that also ran one single-thread simulation
of the whole crosstalk case (`make array-xtalk`, until 20 minutes in) and then a shortened one.
The final commit, 14b34ca, differs only in the order of the project's rows; its clean-clone run
gave the same values in every row and took 32 min 10 s, with the whole array's run (`make
array-op`, 11 GB) on the machine for its first 25 minutes.

| Bench or check | Configuration | Runs | Time a run, mean | Time a run, longest | All runs |
|---|---|---|---|---|---|
| lane | dhow_lane | 5 (one a corner) | 593 s | 668 s (eye post-processing included) | 49.4 min |
| offset (block runs, the model's search in Icarus) | dhow_lane | 150 (30 samples at 5 corners) | 36.3 s | 51.1 s | 90.8 min |
| array_xtalk (three lanes, bias_array, 29 diode loads, 0.75 us) | dhow_lane | 2 (tt, ss_hot) | 396 s | 406 s | 13.2 min |
| drift (ibias through bias_array) | dhow_lane | 5 | 109 s | 182 s (tt, with eight moves) | 9.1 min |
| array_wake | dhow_lane | 5 | 80.7 s | 93.7 s | 6.7 min |
| comp_timing | dhow_lane | 5 | 63.7 s | 64.5 s | 5.3 min |
| array_bias (32 bias cells and bias_array, DC) | dhow_lane | 10 (5 corners, 5 samples at tt) | 29.2 s | 42.1 s | 4.9 min |
| eye_long (block runs, PRBS-15 in Verilator) | dhow_lane | 5 | 40.0 s | 42.1 s | 3.3 min |
| flow (OpenROAD, two cores) | dhow_lane | 1 | 142 s | 142 s | 2.4 min, 4.7 CPU minutes |
| startup | dhow_lane | 5 | 26.8 s | 28.9 s | 2.2 min |
| model_check (block runs, the ac bench, the model in Icarus) | dhow_lane | 5 | 24.9 s | 26.2 s | 2.1 min |
| lane_off | dhow_lane | 1 (ff_hot) | 45.4 s | 45.4 s | 0.8 min |
| headroom, dac_check, current, logic, array_wake_time | dhow_lane | 5, 5, 1, 1, 1 | 6.0 to 24.1 s | 24.1 s | 2.0 min |
| ac, noise, loop, dc | dhow_lane | 5 each | 2.5 to 6.2 s | 7.3 s | 1.3 min |
| comp_timing, loop | dhow_lane_crossing | 2 each | | | not timed in this run |
| core_loop, DRC (Magic and KLayout), LVS, extraction | core | 5 and 1 each | | | under 0.5 min |
| faults: la_cm (dc), tia_damping (loop), dac_weight_error (dac_check), logic_bench (logic), array_bias_error (array_bias), in patched copies | dhow_lane | 5 | | | 139 s, signoff's own figure |
| **Total** | | 236, the fault reruns and the layout checks | | | **about 195 CPU minutes** |

The time of a run is taken from its run folder, from its first file to its last, so it is wall
time, and runs slow one another down when all eight cores are busy. The whole of `.ci/run` took 30 min 57 s; the benches of
`signoff/dhow_lane.toml` took 1641 s, signoff's own figure for its spec check. That is over the
30-minute aim. `comp_check`, `cosim_check`, `device`, `array_op` and `array_xtalk_whole` feed no
row and are not run by `signoff run`.

## Against earlier runs

The run of commit e6c1282 took 14 min 31 s and about 110 CPU minutes. Three things added to it:

- **The array's benches**: array_xtalk (two corners), array_bias (five corners and five mismatch
  samples), array_wake (five corners), lane_off and array_wake_time, and the drift bench now
  carries `bias_array` and 31 diode loads in each of its operating points.
- **The lane with power-down**: its deck took 588 s alone at tt with the power-down headers,
  against 472 s for the lane of commit acdcada run alongside it on the same day; 0.5 pF behind
  each limiter stage's header brought it to 482 s (`doc/failures.md`). The offset bench's runs
  carry the same circuits.
- **A slower day**: the lane of commit acdcada took 472 s alone at tt on this day, where the
  e6c1282 run gave 377 s a corner with eight runs at once, about 1.25 times slower.

A machine of the same kind that is 1.7 times slower, as one was when the lane deck was first
committed, would take about 40 minutes for this CI at the pace of the 95d1ba6 run and about 53 at
that of the 8277500 run, over the 30-minute aim either way; the longest single run, the lane at a
corner, would take about 15 to 19 minutes, under signoff's 30-minute stop. These are
estimates from this machine's figures; no run was made on a slower machine. The offset bench's
150 runs (a 30-sample mismatch row at five corners, locked) and the lane's five corners are three
quarters of the CPU time.
