# CI time

`.ci/run` runs the pytest tests, then `signoff run` on `signoff/dhow_lane.toml` and on
`signoff/dhow_lane_crossing.toml`, each bench run in its own ngspice process with one thread, as
many at once as the machine has cores. The figures below are from one run of `.ci/run` on a clean
clone of commit 19a8c68 with an empty HOME, on an 8-core machine that ran nothing else.

| Bench | Configuration | Runs | Time a run, mean | Time a run, longest | All runs |
|---|---|---|---|---|---|
| lane | dhow_lane | 5 (one a corner) | 329 s | 380 s (eye post-processing included) | 27.4 min |
| offset | dhow_lane | 150 (30 samples at 5 corners) | 14.9 s | 28.6 s | 37.4 min |
| comp_check | dhow_lane | 30 (samples at tt) | 29.5 s | 37.9 s | 14.7 min |
| comp_timing | dhow_lane | 5 | 61.8 s | 65.1 s | 5.2 min |
| startup | dhow_lane | 5 | 21.3 s | 22.9 s | 1.8 min |
| current | dhow_lane | 1 (tt) | 13.8 s | 13.8 s | 0.2 min |
| ac, noise, loop, dc | dhow_lane | 5 each | 1.9 to 2.9 s | 3.6 s | 0.8 min |
| loop | dhow_lane_crossing | 1 | 3.8 s | 3.8 s | 0.1 min |
| **Total** | | 217 | | | **87.5 min** |

The time of a run is taken from its run folder, from the deck's writing to the log's last line, so
it is wall time. With no more runs than cores, each single-threaded run had a core to itself, so
this is close to its CPU time. The whole of `.ci/run` took 11 min 18 s of wall time and 86 CPU
minutes (`time`), of which the benches took 11.2 minutes from the first start to the last end.
`dac_check`, `cosim_check` and `device` feed no row and are not run by `signoff run`. Since that
run, `signoff/dhow_lane_crossing.toml` also runs `comp_timing` at two crossings and `loop` at a
second, about 2 more CPU minutes (84 s of wall time for that configuration on 2 cores).

The lane deck is the longest run. As first committed it took 19 CPU minutes a corner on this
machine and 32 on a slower machine of the same kind, where it passed signoff's 30-minute run limit.
It now takes at most 6.3 minutes here (`doc/attempts/lane_deck_cpu.md`). At the 1.7 times longer
run times measured on that slower machine it would take about 11 minutes there, within the aim of
15. The comparator's 30 mismatch samples now carry only the offset ramp (about 30 s a sample,
against about two minutes when each also ran the decision-time, ripple and settling transients,
which `comp_timing` now runs once a corner). The comparator's offset will move into the offset
bench's own samples when that bench bisects the comparator itself.

Run times on this machine vary from run to run with nothing else running on it. Two later
clean-clone runs of `.ci/run`, on commits 2fec395 and edbb3d7, printed the same figures to the last
digit and took 12 min 45 s and 15 min 52 s. In the slower of them (edbb3d7, which also ran the
crossing configuration's added runs) the lane took 463 s a run on average and 482 s at most, the
offset samples 19.9 s, the comparator samples 38.4 s, and all runs 117 CPU minutes. At 1.7 times
that lane run, the slower machine of the same kind would take about 14 minutes, still within the
aim of 15.

The layout checks, the model benches, the flow and the planted faults come on top of these 87 to
117 CPU minutes. On 8 cores the benches above leave about 14 to 19 minutes of the 30-minute aim.
