# Lane deck CPU time

The lane deck (`benches/lane.sp`) runs the whole lane on transistors for 4.45 us with the offset
search co-simulated in Icarus. As first committed (`reltol=1e-4`, 20 ps step cap) it took 19 CPU
minutes a corner on one machine and passed signoff's 30-minute run limit on a slower one of the
same kind. The aim is about 15 CPU minutes a corner on the slower machine, with the final code and
errors unchanged and the eye within 0.01 UI at tt and ss_cold.

## Runs

Every run below is a copy of the deck that `signoff sim signoff/dhow_lane.toml lane` generates for
commit 5e52112 (the circuit before the deck's changes), run with plain ngspice on this 8-core
machine while six to twelve other simulations shared it, so the CPU minutes carry that load. The
eye is from `python3 -m eye.lane_eye` on each run's `lane_out.txt`.

| Deck settings | Corner | Time points | CPU | Code | Errors | Eye |
|---|---|---|---|---|---|---|
| as committed | tt | 255,677 | 38.3 min | 23 | 0 | 0.9865 UI |
| as committed | ss_cold | 251,841 | 38.9 min | 25 | 0 | 0.9704 UI |
| `set xtrtol=7`, 100 ps cap | tt | 66,517 | 11.6 min | 23 | 0 | 0.9826 UI |
| `set xtrtol=7`, 100 ps cap | ss_cold | 65,842 | 12.6 min | 25 | 0 | 0.9686 UI |
| `set xtrtol=7`, 100 ps cap, `reltol=1e-3` | tt | 46,854 | 7.2 min | 23 | 0 | 0.9587 UI |
| `set xtrtol=7`, 100 ps cap, gear | tt | 88,325 | 16.9 min | 23 | 0 | not read |
| `set xtrtol=7`, 200 ps cap | tt | 68,087 | 13.2 min | 23 | 0 | 0.9846 UI |
| `set xtrtol=7`, 100 ps cap, 16 bias replicas in place of 78 | tt | 66,714 | 10.0 min | 22 | 0 | 0.9860 UI |
| `set xtrtol=7`, 100 ps cap, `bypass=1` | tt | 66,548 | 9.0 min | 23 | 0 | 0.9783 UI |
| `set xtrtol=7`, 100 ps cap, `bypass=1` | ss_cold | 65,856 | 9.9 min | 25 | 0 | 0.9669 UI |
| `set xtrtol=7`, 100 ps cap, `bypass=1`, KLU | tt | 66,586 | 8.8 min | 23 | 0 | 0.9787 UI |

## Attempts

1. The truncation-error tolerance. ngspice lowers trtol from 7 to 1 for the whole circuit when any
   XSPICE device is present (its log says "Reducing trtol to 1 for xspice 'A' devices"), and the
   lane holds the logic's bridges and `d_cosim`. `set xtrtol=7` keeps ngspice's default. With the
   100 ps cap this cut the time points from the 121,943 that the review of the plan measured at trtol 1
   to 66,517, and the CPU time to 11.6 minutes at tt, with the same code and errors and an eye
   0.004 UI smaller. It fell short alone: at the ratio of the slower machine (1946 s against the
   19 minutes measured here for the committed deck) it would still take about 17 minutes.
2. Looser tolerances and other methods. `reltol=1e-3` saved another 38 % but moved the eye by
   0.028 UI, beyond the 0.01 allowed. Gear took more points than trapezoidal integration, and a
   200 ps cap took slightly more than 100 ps, because the error control already sets the step
   near 100 ps. Sixteen bias replicas in place of 78 saved 14 % but changed the final code from 23
   to 22, a change to the design and not to the deck.
3. Device bypass. `option bypass=1` lets ngspice skip the evaluation of a device whose terminal
   voltages have not moved since the last iteration; in the lane that is mostly the 65 DAC
   transistors and 78 replicas, which are static between code changes. Added to attempt 1 it cut
   the CPU time to 9.0 minutes at tt and 9.9 at ss_cold, a quarter of the committed deck's in the
   same load, with the same code and errors and eyes within 0.0082 and 0.0035 UI. KLU on top saved
   another 2 %.

The deck now uses attempt 3 with KLU (`set xtrtol=7`, `option bypass=1 klu`, 100 ps cap). The eye
it reads is slightly smaller than the tight deck's, which errs on the safe side of the 0.6 UI row.
The CPU time of the deck on the drawn circuit, at every corner, is in `doc/ci_time.md`.
