# Comparator offset sigma in the lane

The row `comp_offset_sigma` asks for a StrongARM input offset sigma of at most 2 mV over 30
fixed-seed samples at tt. Until the model landed it read the comparator alone on a slow
differential ramp (`benches/comp_check.sp`), which gave 1.91 mV.

Since the model landed the figure is taken in the lane, by a clocked bisection of the lane's own
comparator through the first limiter stage (`benches/model_blocks.sp`), in the offset bench's own
samples.

## The miss

`signoff sim signoff/dhow_lane.toml offset --corner tt` on commit 76107fc gave a sigma of 2.74 mV,
with samples from -5.38 to 5.45 mV. A first version of the bisection ran its short transients at
reltol 1e-3 and gave 4.03 mV; at 1e-3 the decisions on a mV-level input were decided partly by
the integration error, and the bench keeps reltol 1e-4. One sample (tt_sample_22) gave -5.378 mV
at reltol 1e-4 and at 1e-5, and -5.426 mV with a 10 ps step cap.

## Attempts

Each variant was bisected alone in a scratch bench (the comparator driven through the first
stage's output resistance, `benches/comp_load.spice`, at a 0.84 V common mode, 12 clocked
decisions over 30 mV) over the same 30 fixed-seed samples at tt, so the figures compare the
same draws.

| Variant | Change from the design of 76107fc | Sigma |
|---|---|---|
| base | none | 2.17 mV |
| A | latch pfets 4 um / 0.3 um from 2 um / 0.15 um | 2.25 mV |
| B | A, and latch nfets 8 um from 4 um | 1.95 mV |
| C | input pair 80 um (nf 16) from 40 um | 1.42 mV |
| D | C, and latch nfets 8 um | 1.28 mV |
| E | C, kickback capacitors 50 to 100 fF and r2 halved | 1.71 mV |
| F | D, and r2 190 um from 304.8 um, to keep the second section's time constant | 1.29 mV |

The input pair, not the latch, sets the offset; the larger kickback capacitors add their own
mismatch. Variant F went into the design, with r2 shortened further to 160 um (76 kOhm) after
the larger gate had taken the filter's settling at ss_hot from 324 to 374 ns against 375. The
settling is back at 324 ns at ss_hot and ss_cold, with up to 12.8 mV of ripple at ff_cold against
10.7 mV before.

## Result

In the lane the sigma is 1.32 mV over the 30 samples at tt in the clean-clone run of `.ci/run`
on commit f117fc5, and the row is met. There each decision is a short transient out of reset;
the bisection that first measured 2.74 mV clocked the comparator continuously. Under continuous
clocking the comparator's kickback moves its filtered input by up to about 1 mV in a sample, by
an amount that depends on the clock rate, and a bisection at the lane's 20 MHz would cost about
40 s of CPU a sample; `doc/model.md` lists this among what the model leaves out.
