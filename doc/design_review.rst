Design review
=============

The plan was reviewed before any circuit existed, by hand calculation on the requirements and the
plan alone. A second set of cases was later found by reading the plan and the specification. Each
finding below names the test or run that covers it. Where that test comes with a later part, the
entry says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The PA's resistive load puts its output common mode near 1.7 V, where the limiter's
       inverters sit with their pfets off and dout sticks. Even a load sized for 0.9 V misses the
       switching point by up to 0.19 V over supply and resistor corners.
     - Blocks the lane and offset rows
     - The PA load is sized for its common mode (0.95 V across it), and a common-mode loop trims
       the PA tail so that the output sits at the switching point of a replica limiter inverter.
     - ``dc`` row ``la_cm`` (50 mV, every corner), ``loop`` row ``pm_cm`` (45 deg), lane rows at
       ss_cold and ff_hot.
   * - DR2
     - One RC section cannot both filter the 250 MHz ripple of the first limiter stage and settle
       within the 8 clocks that the search waits, so the MSB decision still sees the reset rail.
     - Blocks the offset and lane rows
     - Two RC sections a side in ``comp`` (60 kOhm with 0.4 pF, then 180 kOhm). Ripple below 1 mV
       and settling in 150 ns cannot both be had. The filter settles within the 8 clocks of the
       wait (324 ns at tt), and the ripple is 3.1 mV peak-to-peak, about 0.03 uA at the input.
     - ``comp_check`` (ripple and settling from a rail); the lane rows. The lane model carries
       the same two sections (``doc/model.md``), and the logic bench runs its search across the
       DAC's range, from code 0 to 63, each case half an LSB from a step (DR10).
   * - DR3
     - A StrongARM has no DC transfer, so DC runs leave its offset out, and a compact pair refers
       0.1 to 0.25 uA to the input.
     - Blocks the offset row
     - Input pair sized for an offset sigma of 2 mV or less, 0.15 uA of the budget for comparator
       and sense path, half-LSB cell switched on by done.
     - Row ``comp_offset_sigma`` (2 mV over 30 samples at tt), from a clocked bisection of the
       lane's own comparator in each sample of the offset bench; the offset row, which holds
       the model's search with that offset. Bisected in the lane the first design gave 2.74 mV;
       the input pair is now 80 um and gave 1.32 mV in the clean-clone run of ``.ci/run`` on
       commit f117fc5 (``doc/attempts/comp_offset_sigma.md``).
   * - DR4
     - About 200 fF at the input (Miller share of C_gd, DAC cells) with R_F of 25 kOhm leaves
       230 to 250 MHz at ss_hot, and a TIA biased through R_D alone loses 25 % of its current.
     - Blocks the bandwidth row at ss_hot
     - R_F at most 16 kOhm, the input device resized with the Miller share counted, and a pfet
       source from the bench reference carrying most of the TIA current.
     - ``ac`` rows at every corner, on the extracted core since it was drawn: 419 MHz at ss_hot
       in the clean-clone run of ``.ci/run`` on commit 2e2dc77 (509 MHz on the schematic with
       estimated wire loads in the run on 19a8c68).
   * - DR5
     - The dummy TIA lacks the DAC's capacitance, so its damping and zero level differ from the
       main loop's.
     - Phase margin of the dummy loop
     - A replica of the DAC's output capacitance at the dummy input, and margin at ff_cold.
     - ``loop`` prints the lesser margin of the two TIA loops, at every corner, on the extracted
       core since it was drawn: at least 66.2 deg (main, ss_cold) and 69.4 deg (dummy) in the
       clean-clone run of ``.ci/run`` on commit 2e2dc77, with dampings at tt of 0.717 (main) and
       0.712 (dummy).
   * - DR6
     - With the light switched at a fixed 3.0 us, the last decisions see PRBS-7 unless rst_n rises
       before the bias and filters settle.
     - Blocks lane rows on late reset
     - rst_n released at 0.8 us (0.7 us after the supply ramp), light switched at 3.7 us, done
       checked at the switch. done comes at 3.58 us.
     - ``lane`` row ``lane_done``; row ``logic_bench``, whose bench requires done on exactly the
       56th rising clock edge after rst_n rises, 2.8 us at most plus the logic's output delay, in
       twelve searches and after a reset in mid-search.
   * - DR7
     - A comparator firing on the rising edge races the logic's own capture.
     - Minor
     - The StrongARM evaluates on the falling edge and the logic samples on the rising edge.
     - ``comp_check`` and ``cosim_check`` (cmp changes only after falling edges). The flow
       constrains cmp from the falling edge with 2 ns for the comparator, its latch and a buffer
       (0.5 ns at the earliest), and rows ``flow_setup_slack`` and ``flow_hold_slack`` hold at the
       slow and fast Liberty corners with a 5 % derate.
   * - DR8
     - Comparator transients for 150 offset samples bring CI near its 30 minute aim.
     - Margin on CI time
     - The comparator bisection runs as short transients in one ngspice process a sample.
     - Bench times from the clean-clone run of ``.ci/run`` on commit f117fc5 in
       ``doc/ci_time.md``: the offset bench, with the comparator's bisection and the model's
       search, took 24.8 s a run on average.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - rst_n released before the reference has settled, so the search decides on a moving
       reference and holds a wrong code.
     - Offset after a fast power-up
     - rst_n must stay low for 0.7 us after VDD and ibias are valid (port table). The lane bench
       ramps the supply in 0.1 us from t = 0 and releases rst_n at exactly that limit, and the
       start-up bench must settle within it.
     - ``startup`` row ``startup_before_reset`` (0.7 us, every corner); ``lane`` rows and its
       printed final code.
   * - R2.2
     - Signed errors pass rows that have only a maximum (offset, model bandwidth error, common
       mode).
     - Hides failures
     - Every such figure is printed as a magnitude, taken before the worst sample is chosen.
     - ``dc`` prints ``la_cm_mv`` as a magnitude; the offset bench prints each offset as a
       magnitude, and ``model_check`` its ``bw_error_pct`` and ``noise_error_pct``, with a test
       in which a negative bandwidth error reads larger than a smaller positive one
       (``tests/test_model.py``).

Review of the plan for corners, layout, model and logic
-------------------------------------------------------

The design as it stood after the first landing, with its plan for the work after it, was reviewed
against the specification. Each case below was worked through from the design's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - CI does not close. The lane deck took 19 to over 30 CPU minutes a corner and passed the
       30-minute run limit on a slower machine; the comparator's 30 samples cost about 60 CPU
       minutes; layout, model, flow and fault reruns come on top, and a crossing kept as a sixth
       corner would rerun every row there.
     - Blocks CI
     - The lane deck keeps ngspice's default truncation-error tolerance beside the co-simulated
       logic, caps its step at 100 ps and bypasses unchanged devices (``doc/attempts/lane_deck_cpu.md``).
       The comparator's mismatch runs carry only its offset ramp; its timing moved to
       ``comp_timing``. The crossing that broke a row is kept in a configuration of its own with
       that row alone. The flow runs on two cores, and the faults aim at short benches (``dc``,
       ``loop``, ``dac_check`` and the logic bench).
     - The clean-clone run of ``.ci/run`` on commit f117fc5: 16 min 46 s on 8 cores, the lane at
       most 9.6 minutes a corner on the extracted core, about 120 CPU minutes in all; the
       comparator's 30 samples are the offset bench's own (``doc/ci_time.md``). With the logic
       bench, the flow (99 s on two cores) and the four faults, the clean-clone run on commit
       d9edc84 took 12 min 49 s, the lane at most 6.2 minutes a corner, about 91 CPU minutes on a
       faster day. With the drift and headroom benches and the lane's new bias, the run on commit
       e6c1282 took 14 min 31 s, the lane at most 6.8 minutes a corner, about 108 CPU minutes; no
       run was made on a slower machine.
   * - DR10
     - Averages that sit on DAC steps make every trial a tie, so the logic bench cannot tell a
       search that never tries the LSB from a correct one.
     - Hides a logic fault
     - Averages half an LSB from a step, codes of both parities, the expected code from the
       model's bit currents, done checked on its clock edge.
     - Row ``logic_bench``. Its twelve cases are half an LSB above or below steps 0, 8, 21, 25,
       42, 55 and 63, with path offsets of both signs, so the expected codes (0, 7, 8, 20, 21, 24,
       25, 41, 42, 54, 55, 63) have both parities and keep and drop every bit. The DAC's bits are
       a few hundredths of an LSB off their binary weights, and the expected code is computed
       from the model instance's own bit currents. The planted fault
       (``tests/faults/search_skips_lsb.patch``, done raised on bit 1's decision, so the LSB is
       never tried) fails 24 checks of the bench; it was confirmed on a patched copy before it
       was committed, and the faults check of ``signoff run`` runs it.
   * - DR11
     - Planted faults that no row can see: a PA pair drawn without its common centroid, a load
       trimmed away by the search, DAC bits 5 and 4 swapped.
     - Faults that prove nothing
     - Faults aimed at rows that see them, each confirmed with ``signoff sim``; a row on the DAC's
       bit currents against their binary weights.
     - The faults check of ``signoff run``, four faults. Two circuit faults: the PA's
       common-mode mirror diode-connected on the output side, in the schematic and the drawing
       alike, caught by ``la_cm`` (130 to 807 mV against 50 at four corners, 48.1 mV at ss_hot, on
       the core redrawn for DR15 and DR19); and the switches
       of DAC bits 1 and 0 exchanged, caught by ``dac_weight_error`` (1.0 LSB against 0.5 at
       every corner), which moves the model's code and offset too (``doc/model.md``). A layout
       fault that LVS passes: outp taken out beside the main TIA's input (0.57 fF to iin), caught
       by ``tia_damping`` (0.613 against 0.65 on the redrawn core). A logic fault: done raised on bit 1's decision,
       caught by ``logic_bench`` (DR10). The first two were confirmed in the clean-clone run of
       ``.ci/run`` on commit 2e2dc77, and all four, the layout faults taken again for the redrawn
       core, in that of commit e6c1282. A layout fault first planned, R_F drawn at twice its
       length, is caught by LVS, which compares resistor lengths (``doc/failures.md``).
   * - DR12
     - Each block's current was unseen by any row. A review run at tt gave 0.51 mA for each TIA,
       0.37 mA for the PA and 1.69 mA for the limiter, against budgets of 0.7, 0.5 and 0.8 mA.
     - Misses the specification's budget
     - The limiter and the PA's replica inverter scaled down together, so that each stage keeps
       its g_m over C.
     - ``current`` rows ``current_tia_main``, ``current_tia_dummy``, ``current_pa`` and
       ``current_la`` at tt: 0.501, 0.501, 0.327 and 0.588 mA in the run on commit 19a8c68.
   * - DR13
     - The TIA sizing took its device figures at 57 % of the built device's current density and
       let the current grow with the width, and the loop was near a damping of 1 rather than
       0.71.
     - Sizing not at its stated optimum
     - Device figures over density, the sweep at the TIA's fixed current, a 20 fF capacitor at
       each TIA output and a replica of the PA's input at the dummy's output
       (``doc/tia_sizing.md``).
     - ``make sizing``; ``loop`` rows ``tia_damping`` and ``tia_damping_dummy`` (0.65 to 0.85 at
       tt, 0.696 and 0.709 in the run on commit 19a8c68) and ``tia_phase_margin`` at every corner
       (65.5 deg at worst).

The TIA's topology did not change with DR13: it gained a capacitor at its output, and the dummy a
replica capacitor at its own. No fresh review of the plan was run for it. The limiter's load
nfets became two devices in series where a single one would fall below the minimum width, which
keeps each device's ratio and the stage's function.

The crossings of the ranges found two more cases, both mended and covered at every corner: the PA
common-mode loop at ff, -40 C, 1.98 V with high resistance and capacitance, and the comparator
filter settling past the search's wait at ss_hot and two crossings. ``signoff/dhow_lane_crossing.toml``
keeps both crossings with rows ``pm_cm`` and ``comp_settle`` alone, and ``comp_settle`` holds at
every sign-off corner. ``doc/crossings.md`` has the run.

Review of the lane as built, and of the plan for the range
----------------------------------------------------------

A review of the lane as built (commit 2e5d9a3, its clean-clone CI run, and decks of its own at
single corners) found every row met at each corner on its own, but a calibration that did not
survive the lane's own supply and temperature range, and several bias points at the edge of
triode or in weak inversion. A second reader then worked the plan for the range through by hand
(DR20 and DR24). DR21 to DR23 concern the 32-lane array and were worked through with it
(``doc/array.md``). Unless a row names another run, the figures of DR14 to DR20 and DR24 are from
the clean-clone run of ``.ci/run`` on commit e6c1282, which ended in ``SIGNOFF PASS`` for the core,
the lane and the crossings, and those of DR21 to DR23 from the clean-clone run of commit 14b34ca, which ended in ``SIGNOFF PASS``
for the core, the lane with the array's rows, and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - At a held code the threshold moved 0.53 uA between ss, -40 C, 1.62 V and ss, 85 C,
       1.98 V, because the copies of the reference in ``bias`` saw drain voltages of 0.32 to
       0.70 V against their diode's 0.87 V. With the worst residual that exceeded the 0.6 uA of
       the specification.
     - Offset over the range
     - No fold stands between the reference and the DAC (DR20). ibias goes straight into a bank
       of 80 DAC units, whose node gives vbd. vbp comes from eleven 0.84/4 um copies of the
       bank into the pfet diode that the TIA sources mirror, and vbn from a pfet copy of that
       diode. Main and dummy share vbp and the PA tail is trimmed by its loop, so neither copy
       moves a threshold.
     - Row ``threshold_drift`` (at most 0.15 uA, every corner): 0.012 to 0.023 uA, the largest
       at ss_cold. The worst residual after calibration is 0.283 uA there, so residual and drift
       together stay under 0.31 uA. The DAC's full scale is 15.88 to 15.93 uA (``dac_check``).
       The same drift bench on the previous bias (the schematic netlists of commit d9edc84, run
       in plain ngspice with the corners' headers, outside signoff) read 0.31 to 0.56 uA.
   * - DR15
     - The PA tail and trim went into triode at ff_hot with an 11 uA light (-17 and -15 mV of
       Vds - Vdsat). The common-mode amplifier's tail had 21 mV of Vds at ss_cold and carried
       4.2 of its 20 uA, and it was in triode at tt too.
     - No margin left in the PA's loops
     - The tail and trim are 80/0.25 um, for a Vdsat near 0.09 V. The common-mode pair moved to
       nfet_01v8_lvt at 3/0.5 um, and its tail to 2/0.25 um (3 to 4 uA), so that the pair's
       V_GS leaves the tail room at ss_cold. A wider pair gave more room but cost the
       common-mode loop its margin (``doc/failures.md``).
     - Row ``headroom`` (at least 50 mV, every corner), over the TIA input and source devices,
       the PA tail and trim, the common-mode amplifier, the bias copies and the DAC units that
       are on, at 1 and 11 uA: 102, 117, 67, 78 and 85 mV at tt, ss_hot, ss_cold, ff_cold and
       ff_hot. The trim at 11 uA is the smallest at tt, ff_cold and ff_hot (78 mV at ff_cold,
       85 mV at ff_hot), the common-mode tail at ss_cold. Row ``pm_cm``: 49.7 deg at ff_cold,
       50.9 deg at that crossing with high R and C.
   * - DR16
     - At ss, -40 C, 1.62 V the limiter's and the replica's nfet_01v8 and pfet_01v8 need 1.70 V
       together, above the supply, so the replica carried 0.77 uA and the first stage 1.5 uA.
     - Eye at ss_cold held by luck
     - Every nfet of the limiter and of the PA's replica inverter on nfet_01v8_lvt at 0.15 um;
       the pfets stay (DR24).
     - Lane rows at every corner: the eye at ss_cold is 0.963 UI (0.941 before). Row
       ``current_la`` at tt: 0.670 mA against 0.8. Row ``la_cm``: 7.3 mV at worst (ff_hot).
   * - DR17
     - The model's noise, fitted from 10 MHz to 1 GHz without flicker noise, was compared with
       the transistors' figure from 1 kHz, so two errors cancelled.
     - Model check that proves nothing
     - Both sides over 10 MHz to 1 GHz: the transistors' ``.noise`` output density, and a Welch
       estimate of the model's own post-amplifier noise record, each over its own
       transimpedance (``doc/model.md``).
     - Row ``model_noise``: 0.20 to 0.53 % over the corners, with tests of the band integration
       on power laws and on white noise of known density (``tests/test_model.py``).
   * - DR18
     - Five mutations of the eye code passed every test: the sign of the eye-centre correction,
       the midpoint in place of the crossing interpolation, and the removal of the nan guard, the
       time-order guard or the start filter.
     - Eye figures unchecked
     - Tests with off-grid samples, slow edges and a threshold away from mid-swing, an eye whose
       centre lies away from the edge phase, edges before the start, a nan where time still
       rises and time running backwards without a nan. The wrdata reader is a module of its
       own, ``eye/wrdata.py``.
     - ``tests/test_eye.py``. Each mutation was tried once on a copy and fails one new test; the
       record is in the message of commit 54baef4.
   * - DR19
     - Each TIA's input device returned 0.5 mA through one 0.3 um metal2 line (26.9 ohm), and
       fb ended 36.7 um from the gate, so the wire that closes the loop was in no extraction.
     - Bandwidth and damping lost outside the extraction
     - The sources return on a 1.2 um strap and column in metal2 and metal3, and R_F is turned
       so that fb ends beside the input, with the fb port 0.8 um from iin.
     - Magic's resistance extraction, once (``doc/layout.md``): 1.7 ohm from the source strips'
       metal1 to the rail and 12.9 ohm from the device's source terminals to the VSS port, of
       which about 10 ohm lies inside the kit's generated transistor. ``make layout`` clean. Row
       ``bandwidth``: 425 MHz at worst (ss_hot), 467 MHz at tt. Both layout faults were taken
       again and are caught (``faults``, 4 of 4).
   * - DR20
     - A cascode cannot hold the copies' drains at the diode's voltage: at ss_cold the nfet
       copies' drain is the pfet diode's gate at 0.32 V.
     - The first plan for DR14 fails
     - No fold between the reference and the DAC (DR14). The one nfet copy that remains feeds
       the vbp diode, whose drift moves no threshold.
     - Rows ``threshold_drift`` and ``headroom``. The copy keeps 76 mV above its Vdsat at
       ss_cold in the headroom bench's log.
   * - DR21
     - With the array's ibias sunk, bias_array would fold it through an nfet copy into the pfet
       diode of its copies. That copy's drain moves with the whole 0.36 V supply range, about
       0.09 uA at code 24, and a drift bench fed from an ideal source would not count it.
     - Offset over the range, in the array
     - The array's reference is a pfet diode (the bench draws 20 uA out of ibias), mirrored with no
       fold into 32 cascoded pfet copies; each copy is its own instance and feeds one lane's
       bank of DAC-unit diodes. The drift bench takes the lane's ibias from copy 31 of
       ``bias_array`` over the longest route.
     - Row ``threshold_drift`` through ``bias_array``: 0.014 to 0.024 uA, the largest at ff_hot
       (0.012 to 0.023 uA with the ideal source). Rows ``array_bias_error`` (0.06 to 0.33 %, at
       most 2 %) and ``array_bias_spread`` (0.94 to 1.31 % in five samples at tt, at most 2 %).
   * - DR22
     - A victim lane with its logic, two whole neighbours, 29 bias cells and bias_array come to
       about 3370 devices over 4.4 us, 17 to 93 CPU minutes, which cannot finish within
       signoff's 30-minute stop in CI.
     - CI time
     - In CI the victim runs at the code that the search finds at 6 uA (a DC search in the deck,
       as in the drift bench), so that the record is 0.75 us, between two neighbours on
       transistors with the complement of its light; the other 29 copies each feed one diode.
       The whole case is ``make array-xtalk``, with its record in ``doc/array.md``.
     - Rows ``array_xtalk_bits``, ``_errors`` and ``_eye`` at tt and ss_hot: 254 bits, 0 errors,
       0.972 and 0.936 UI. The other three corners (0 errors, 0.947 UI at worst) and the
       whole case of ``make array-xtalk`` are recorded in ``doc/array.md``; the whole case has
       not passed (see there).
   * - DR23
     - After done, every lane's comparator and search flops kept clocking on the same edge,
       about 1 pC a lane and 8 pC on each eight-lane bond wire.
     - Supply noise in the array
     - A kit clock gate (sky130_fd_sc_hd__dlclkp_1) in ``offset_search``, enabled only while the
       search runs, clocks the search's flops and, as ``comp_clk``, the comparator. The lane's
       clock enters through an AND with en.
     - The logic bench counts 68 comp_clk edges up to done and none after it, and none while en
       is low. Row ``power`` at tt: 3.83 mW (3.91 mW in the run of e6c1282, with the clock running
       and before the power-down switches). ``make array-xtalk`` wakes a whole neighbour during
       the victim's PRBS.
   * - DR24
     - pfet_01v8_lvt starts at L = 0.35 um, and at the same W/L it would slow each limiter stage
       three to four times.
     - A fix for DR16 that costs the eye
     - Only the nfets of the limiter and replica move to nfet_01v8_lvt at 0.15 um.
     - Lane rows at every corner: the eye is 0.937 UI at worst (ss_hot) and 0.970 UI at tt.
