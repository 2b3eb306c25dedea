# Comparator offset sigma in the lane

The row `comp_offset_sigma` asks for a StrongARM input offset sigma of at most 2 mV over 30
fixed-seed samples at tt. Until the model landed it read the comparator alone on a slow
differential ramp (`benches/comp_check.sp`), which gave 1.91 mV.

Since the model landed the figure is taken in the lane, by a clocked bisection of the lane's own
comparator through the first limiter stage (`benches/model_blocks.sp`), in the offset bench's
own samples. `signoff sim signoff/dhow_lane.toml offset --corner tt` on commit 76107fc gave a sigma
of 2.74 mV, with samples from -5.38 to 5.45 mV. A first version of the bisection ran its short
transients at reltol 1e-3 and gave 4.03 mV; at 1e-3 the decisions of a mV-level input were
decided partly by the integration error, and the bench now keeps reltol 1e-4. One sample
(tt_sample_22) gave -5.378 mV at reltol 1e-4 and at 1e-5, and -5.426 mV with a 10 ps step cap,
so the figure no longer depends on the step.

The two benches draw different mismatch samples. For 30 samples the sigma estimate has a 95 %
interval of about 0.8 to 1.34 times its value, so both figures are consistent with a sigma near
2.3 mV, above the row's 2 mV. The input pair (nfet_01v8_lvt, W = 40 um, L = 0.75 um) alone
accounts for less than 1 mV; the latch devices (L = 0.15 and 0.3 um) are the likely remainder.

No redesign has been tried yet, so no attempt is recorded. The row stands in `signoff/pending`.
The offset after calibration includes each sample's comparator offset through the model, and
stays within 0.24 uA of the 0.6 uA limit at tt.
