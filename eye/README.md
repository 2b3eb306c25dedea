# Lane light and eye

The lane testbench drives the photodiode input with `tests/cases/lane_light.spice`, then
checks the bits at `dout` against the same PRBS-7 sequence with `eye.lane_eye`. Both take the
sequence from `eye/prbs.py` (x^7 + x^6 + 1 as in ITU-T O.150, register loaded with all ones,
so the first six bits are zeros).

## Light stimulus

`python3 -m eye.stimulus tests/cases/lane_light.spice` writes the current source
`ilight 0 iph pwl(...)`. Without a file name it writes to standard output.

| item | value |
| --- | --- |
| level of a 0 / a 1 | 1 uA / 11 uA |
| bit rate | 500 Mb/s (2 ns) |
| training | 1010 from 0 s, starting with a 1, 1850 bits |
| data | PRBS-7 from 3.7 us, 290 bits by default (`--prbs-bits N`) |
| edges | linear, 150 ps from 0 to 100 %, centred on the bit boundary |

The operating point is found with the light at 11 uA, the level of the first bit. With the
default 290 bits the data ends at 4.28 us, and the source holds the last level after that.
The PWL has points only at the edges.

## Eye measurement

The deck writes its output with

```
set wr_singlescale
set wr_vecnames
wrdata lane_out.txt v(dout) v(doutb)
```

and the sign-off script runs `python3 -m eye.lane_eye lane_out.txt` from the project root.
A relative file name is taken in `$SIGNOFF_DIR` when that variable is set, and in the current
folder otherwise. The module runs with `-m` only, so the project root must be the current folder.
The columns are read by `read_columns` in `eye/wrdata.py`, which the lane model (`model/lane.py`)
and `doc/plots.py` use for their wrdata files too; `eye.lane_eye` then asks for `time` first and
`v(dout)` among them, and for time that never runs backwards.

The threshold crossings of `dout` after the start give the edge phase on the bit grid (circular
mean). A first sampling half a UI after that phase finds the lane delay in whole bits, as the
shift within the latency bound that gives the fewest mismatches with PRBS-7 (the smallest
shift wins a tie). The horizontal eye is 1 UI less the peak-to-peak spread of the crossing phase,
rising and falling edges together, taken only over the crossings between compared bits. The bits
are then sampled again at the centre of that eye and counted as errors. The lane is not
inverting, so `dout` high is a 1.

When the file has a `v(doutb)` column, a bit also counts as an error where `doutb` is not the
complement of `dout` at the sampling instant, judged against the same threshold.

| option | default | meaning |
| --- | --- | --- |
| `--start` | 3.7e-6 | time of the first PRBS bit at the light source, s |
| `--ui` | 2e-9 | unit interval, s |
| `--bits` | 254 | bits to compare |
| `--threshold` | half the largest `dout` | decision level, V |
| `--latency-max` | 10e-9 | upper bound of the lane delay, s |

| result | meaning |
| --- | --- |
| `bits` | bits compared, fewer than `--bits` when the record ends early |
| `errors` | bits wrong at `dout`, or with `doutb` not complementary |
| `eye_ui` | horizontal eye opening, UI, 4 decimals |

The command exits with 1 and a message on standard error, and prints no figures, for a missing,
empty or garbled file (a non-numeric, nan or missing entry, a row whose length differs from the
header, no `time` or `v(dout)` column, time running backwards), a record that ends before the
start, a `dout` that never rises above 0 V or never crosses the threshold after the start, and a
record too short to find the delay.

## Q-factor

`python3 -m eye.q_factor FILE [--skip N] [--lag-max N]` reads the eye samples that the lane
model's testbench writes: a header `# ui_ps 2000 phases 20 bits 32767` (these three keys only,
positive integers, any order), then one line per unit interval k with the bit sent (0 or 1) and
`phases` samples of the post-amplifier's differential output in volts, taken at
k*UI + p*UI/phases from the start of that unit interval at the light. A relative file name is
taken in `$SIGNOFF_DIR` as for `eye.lane_eye`.

For each lag from 0 to `--lag-max` (default 4) UI and each phase, the samples of line k + lag are
grouped by bit k, for every k from `--skip` (default 0) that has such a line, and
Q = |mean_one - mean_zero| / (sigma_one + sigma_zero) with population sigmas. The largest Q is
reported with the point where it is found (the smallest lag, then the smallest phase, wins a tie).
Since the difference of the means is taken in magnitude, an inverting lane gives the same Q.

| result | meaning |
| --- | --- |
| `q` | largest Q, 4 decimals |
| `q_lag_ui` | lag of that point, UI |
| `q_phase_ui` | phase of that point, UI (phase / phases) |
| `q_mean_one_mv`, `q_mean_zero_mv` | mean of the ones and the zeros there, mV, signed |
| `q_sigma_one_mv`, `q_sigma_zero_mv` | their population sigmas, mV |

The command exits with 1 and a message on standard error, and prints no figures, for a missing
or empty file, a missing or malformed header, a line with the wrong number of entries, an entry
that is not a number, a bit other than 0 or 1, nan or inf, a line count that differs from `bits`,
fewer than 100 ones or zeros at any lag tried, and any lag and phase where both levels have zero
sigma (Q undefined there).

## Tests

```
python3 -m pytest tests/test_eye.py tests/test_q_factor.py
```

The tests build their waveforms from edge lists with known delay, jitter and duty-cycle
distortion, and check the generated stimulus against `eye/prbs.py`. The Q-factor tests draw
Gaussian levels with a fixed seed at a known lag and phase, with only noise or a narrower eye
elsewhere, and check that garbled sample files are refused.
