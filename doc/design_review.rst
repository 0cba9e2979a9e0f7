Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan, and again later from the plan alone. Each finding
below was shown with a concrete case. The table gives the fix that entered the
design and the test or run that covers it. A run named as a bench is a deck in
``benches/`` run through ``signoff``; its rows and corners are in
``signoff/ennaf.toml`` and the locked limits. Items whose covering run does not
exist yet are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Plain transmission gates as select gates at slow_cold. At minimum length
       both devices sit at threshold at mid-rail. At 1 µm length the channel
       charge is 12 to 58 fC of opposite sign at the two ends of the range,
       which moves the compare by 6 to 26 mV and the fitted residual to 17 to
       27 LSB.
     - Bootstrapped select gates (ennaf_share): a minimum-length NMOS whose gate
       is lifted vdd above the node, a minimum PMOS in parallel.
     - Rows function_typical (whole bench) and function (step bench, every
       corner); the share bench, run with signoff sim at every corner, prints
       on-resistance and injected charge at 0.2, 0.6 and 1.0 V (slow_cold
       included).
   * - 2
     - serious
     - DNL at the MSB transitions when bridge-to-bus coupling Cc acts in
       parallel with Cb. Eight adjacent landings of 1.5 fF give -1.2 LSB, and a
       scattered bridge net puts CpL above 0.3 Cu.
     - LSB units and bridge grouped at the array centre, bridge net guarded, CpL
       below 0.2 Cu, Cc below 0.1 fF, Cb sized as Cu + CpL/31 - Cc.
     - Row dnl (dnl bench, 30 mismatch samples), with CpL and Cc carried as
       estimated wire loads in ennaf_dac_core until the drawn core is
       extracted.
   * - 3
     - moderate
     - Noise at Ci/Cs = 4 counted from the phase-4 share alone. The phase-3
       share reaches the output with a gain of 0.89 at 10 MHz, so the margin is
       5.7 dB, not 8.
     - The noise estimate sums all four switch events, each through its own
       transfer function.
     - Row noise (noise bench, every corner).
   * - 4
     - moderate
     - Falling full-scale step: 62 bottom plates rise 0.8 V while bus and bridge
       float, kicking them to about 1.75 V, so the off select PMOS conducts.
     - phi1e closes the precharge at least 0.3 ns before the drivers move,
       bottom-plate edges of at least 1 ns, precharge switches of at most
       130 Ω.
     - The whole bench prints peak_bus_v and peak_bridge_v over falling and
       rising full-scale steps; the dac_block bench, run with signoff sim at
       every corner, prints the same with precharge_ohm and edge_min_ns.
   * - 5
     - moderate
     - Trim or ratio changed on the edge where cireset rises, which drives a
       floating bottom plate to -0.74 V.
     - ennaf_cal changes trim and ratio one sample after it raises cireset.
     - tests/test_cal.sv and row logic_bench check every trim and ratio
       change against a cireset already in force, except the return to trim
       16 and Ci/Cs = 8 that rst_n forces at once; step bench at every corner.
   * - 6
     - moderate
     - cireset released on the edge that starts the first share, which drains
       13% of the first full-scale share (+0.55% of cutoff).
     - ennaf_share takes cireset on the rising edge of phi1e, so a reset ends in
       a phase 1.
     - Share bench (reset_release_ns, reset_to_share_ns); cutoff row, step
       bench at every corner.
   * - 7
     - moderate
     - ennaf_cal without reset or start: every register starts unknown in
       Icarus and d_cosim.
     - rst_n and start added; in reset cireset is high, cal and compare low,
       trim 16.
     - Row logic_reset (reset test in Icarus from power-up, no unknown output
       after the first sample edge), which must fail with the range register
       left out of the reset (fault register_out_of_reset); the step bench
       starts from reset.
   * - 8
     - moderate
     - CPU time: the whole bench, not the step bench, is the longest run, and
       the plan's rate of 1.1 s a sample was optimistic.
     - A timed 20-sample run sets every record length; longer records are make
       targets.
     - Seconds per sample in doc/failures.rst and the README; CI time printed
       by .ci/run. The whole circuit costs 17 to 21 s a sample, far over the
       plan's 1 to 4 s, and stays an open item.
   * - 9
     - minor
     - The search keeps the last code above the crossing, so quantization is
       one-sided (+0.2% to +0.95%).
     - Margins judged against 228 and 252 kHz.
     - Row cutoff (step bench).
   * - 10
     - minor
     - The DAC equation gave vrefh - 0.72 mV at code 1023.
     - Vbus = vrefh - 0.8 V·g·(1023 - code)/1023 with
       g = (1023/32)Cu/((1023/32)Cu + Cbus).
     - The model sets the bus with this form and every unit its own weight;
       row model_cutoff (step bench, every corner); dac_block bench prints
       the bus level at codes 0, 1023 and between.
   * - 11
     - minor
     - A stuck-low decision ends the search at code 0 or 1, and lowering by 2
       wraps to code 30 or 31.
     - The correction saturates at code 0 and raises range.
     - tests/test_cal.sv (search thresholds 0, 1 and 31 with range); row
       logic_bench (decision stuck low, searches that end at 0 and 1), which
       fails with the correction left unsaturated (fault
       correction_unsaturated).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - serious
     - Only Ci/Cs = 8 can be calibrated. ennaf_cal had no ratio input, so a
       calibration at Ci/Cs = 4 compares at the wrong crossing and trims to
       code 29 (cutoff near 419 kHz instead of 455).
     - The ratio request goes through ennaf_cal (ratio8_req, ratio16_req),
       which forces Ci/Cs = 8 while calibrating and applies the request in
       the final reset. A later change raises cireset, moves the ratio one
       sample later and keeps the trim.
     - tests/test_cal.sv (ratio 8 at every compare, the request applied after
       done, a later change with the trim kept).
   * - 13
     - serious
     - The charge that lifts a bootstrapped gate comes from bus and Ci and goes
       to ground at turn-off, about 9 fC a share. Each lost fC acts as a 1 mV
       input error in every stage, which moves the calibrated cutoff by about
       +3.7%.
     - A latch set by the select phase and cleared by phi1e drives an 8.3 fF
       capacitor from the bus and returns most of that charge in each share.
       The net charge left is at most 3.3 fC at any corner and level. Its
       span over 0.2 to 1.0 V is 3.4 to 3.8 fC, above the plan's 3 fC, and
       stays an open item.
     - Share bench, run with signoff sim at every corner (qinj_0p2_fc,
       qinj_0p6_fc, qinj_1p0_fc, qinj_span_fc); cutoff row, step bench at
       every corner.
   * - 14
     - moderate
     - Unselected capacitors float at their bottom plates. After milliseconds
       of leakage a plate reaches 0 V, and a later falling step drives it
       below ground, so its switch conducts and the capacitor joins Ci.
     - The bottom plate of every unselected segment and trim capacitor is tied
       to its own top plate by a weak transmission gate, so it holds no charge.
     - Share bench: a plate started at 0 V is back within 0.7 mV of its top
       plate in 40 ns and never falls below 0.19 V (float_offset_40ns_mv,
       float_min_v).
   * - 15
     - moderate
     - At the start of a share the two sides of a select gate differ by up to
       0.8 V, so a gate lifted vdd above one side is about 2 V above the other
       on 1.2 V devices. The models do not break down, so no row fails.
     - The boosted gate rises over about 1 ns through a weak switch, so bus and
       Ci close most of the gap first. The main NMOS then sees at most 1.24 V.
       The bootstrap devices still see 1.63 to 1.68 V for tens of
       picoseconds, and gate to bulk reaches 2.0 V with the channel inverted.
       This stays an open item.
     - Share bench, run with signoff sim at every corner, prints the gate
       voltage to drain, source and bulk of every device of the select gates
       (vox_max_v, vgb_max_v).

Review of the whole circuit
---------------------------

After the whole circuit first worked at typical, its sign-off run was read
for faults that the corners and the mismatch run would show.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - serious
     - Runs voided by "time reversal in Icarus Shim VPI". Every d_cosim
       instance had a delay of 1 ps, so each logic output cut an analog step
       already taken to 0.33 ps, and a step that then failed took ngspice back
       behind the Icarus time. The step run at fast_hot and 5 of the 30 DNL
       runs were voided.
     - Every d_cosim delay is 1 ns, longer than the largest analog step of
       0.5 ns. The outputs are used 20 ns later.
     - Rows cutoff, attenuation, calibration_time and function (step bench,
       every corner) and dnl (30 samples), none voided.
   * - 17
     - serious
     - Cutoff at fast_hot of 256.2 kHz against 252 kHz. An off bottom-plate
       switch of 56 µm held the whole Ci voltage with its gate at 0 V and
       leaked 354 nA a bank, so the step settled 5% low and the search read
       the filter as slow.
     - Every switch that holds a Ci voltage while off is cut to about 20 nA a
       bank at fast_hot, and the weak tie of the unselected plates stays.
     - Row bank_leakage of the project's own (share bench, every corner);
       row cutoff (step bench, every corner); the crossed-corner run.
   * - 18
     - moderate
     - Bootstrap devices of the select gates at 1.63 to 1.68 V across the
       gate oxide against the 1.65 V that the kit allows for a 1.2 V MOS.
     - The control devices of each bootstrap are thick oxide, which holds
       every thin-oxide device at or under 1.55 V gate to source or drain at
       every corner. The kit states its limit as VGS ≤ 1.65 V (SG13G2 Process
       Specification, Section 2.1). Gate to bulk of xmn, xin and xxn reaches
       1.91 to 2.01 V only while their channels are inverted, and the
       inversion layer then stands between gate and bulk, so the oxide sees
       gate to channel, which lies between gate to source and gate to drain
       and so under 1.55 V. The item is closed on that analysis.
     - Row select_gate_oxide of the project's own (share bench, every
       corner).
   * - 19
     - moderate
     - The comparator offset takes 1.2% of the cutoff budget, but no row
       held it over mismatch.
     - A short offset bench over 30 fixed-seed mismatch samples.
     - Row comparator_offset of the project's own (3 sigma within 6 mV).

Review of the plan for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 20
     - serious
     - CI time. signoff runs a configuration's faults only after its other
       checks, so the longest path is the slowest step run and then the
       slowest fault. A fault aimed at a whole-circuit row would rerun it at
       every corner and take CI past 120 minutes.
     - Every fault is aimed at a row of minutes, the two configurations run
       side by side, the step record ends 72 samples after done and is read
       over a fitted tail, and the DNL and noise figures come from block
       runs.
     - CI time printed by .ci/run; CPU minutes of each bench in the README.
   * - 21
     - serious
     - Cb sized from a capacitance-only extraction. The 28 µm bridge
       precharge switch puts about 14.3 fF on the bridge node inside its
       device model, which the extraction does not report, so every MSB
       transition would carry about +0.47 LSB.
     - Cb is sized for a mean DNL of zero over the 31 MSB transitions of the
       extracted core at typical, and checked at both extreme corners.
     - Row core_dnl (extracted core, every corner); row dnl (30 samples); the
       layout script prints the wiring part of CpL and Cc. The drawn core
       holds 0.42 Cu of wiring on the bridge node against the 0.2 Cu first
       budgeted, which the plan no longer budgets, because Cb is sized on the
       extraction and core_dnl is met at every corner.
   * - 22
     - moderate
     - A circuit fault planted in the core's schematic alone only fails LVS,
       and Cb drawn equal to Cu moves the DNL by only 0.51 LSB, which passes.
     - The circuit fault is planted in the schematic and the layout script
       together, and moves the DNL well past 0.75 LSB.
     - The circuit fault of the core's configuration, caught by core_dnl.
   * - 23
     - serious
     - Model agreement. ennaf_share puts about 45 fF on the bus (three
       charge-return capacitors and three off select gates), which neither
       the DAC core nor a bank holds, and ci3 carries the mixer and
       comparator. A model built from the core and a plain bank reads the
       cutoff 3% to 4% off the transistors.
     - The model's block runs take Cs on the bus with the share network
       attached, and every Ci from its own bank with its own load, at every
       ratio and trim code.
     - Row model_cutoff (step bench, every corner).
   * - 24
     - serious
     - The model fault cannot fail the model row, because a slip in a block
       that feeds the model moves model and transistors together.
     - A calibration bench runs the block runs and the model calibrated by
       ennaf_cal, and holds the model's calibrated cutoff to 228 to 252 kHz
       in a row of the project's own.
     - Fault segment_drawn_small (second 4 Cs segment of every bank drawn
       38.4 µm square), caught by row calibrated_model_cutoff.

Review of the plan beyond the specification
-------------------------------------------

With the specification built and signed off, the next steps of the plan
(verification cost, calibrated modes, a centred calibration, the model's
compare path, drawn banks and sharing network) were read once more. Rows
whose covering run does not exist yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 25
     - serious
     - CI time against the calibration floor. The step run at slow_cold
       calibrates for 130 samples before it records any step sample, 39 to
       46 minutes on the slower host, and a larger time step alone saved 3%
       of the CPU time.
     - CI is budgeted in CPU minutes, with every bench's time-out at twice
       its time. Fewer whole-circuit samples (the step record, the model's
       transistor step and the whole pattern) and a cheaper sample where a
       setting keeps every figure.
     - CPU minutes printed by .ci/run; the profile bench (``make profile``)
       for the cost of a sample at each corner. The ci_time item stays in
       ``signoff/pending`` while the budget is missed.
   * - 26
     - serious
     - A window of ±2% for every corner and mismatch sample is narrower than
       the spread of the calibrated cutoff (241.5 to 244.4 kHz over the
       corners, sigma 1.51 kHz over mismatch).
     - Each corner without mismatch within ±1% of 240 kHz, and mean ± 3 sigma
       of the mismatch sweep within ±3%. The calibration was centred by
       finding the errors of the transistors' compare path (row 29), with the
       correction of ennaf_cal left at two trim steps.
     - Row centred_cutoff (step bench, every corner, 237.6 to 242.4 kHz);
       ``make cutoff-mismatch``, recorded in doc/sweeps.rst.
   * - 27
     - serious
     - Attenuation read from a fitted three-pole recursion follows the cutoff
       and cannot fail. A 2.4 MHz ripple of 2 LSB decaying over 25 samples
       reads 33 to 36 dB by the DTFT for half its phases and 42 dB from the
       fitted pole.
     - The DTFT stays on the measured samples, and the fitted recursion only
       continues the record past its end.
     - The ripple cases of the measurement tests (tests/test_meas.tcl) at
       eight phases against a 400-sample record, read over the 72 samples
       that the step benches record. One phase, whose long record reads
       37.6 dB, reads 38.0 dB and stays as a listed miss.
   * - 28
     - serious
     - An exact 1 : 2 : 4 leaves Ci/Cs = 16 at 126.0 kHz, on its limit, when
       the calibration lands 2% fast.
     - Segments and their trim arrays sized on the bank block run for
       Ci16/Ci8 = 2.06 and Ci4/Ci8 = 0.50 at every code, held by a row of the
       project's own.
     - Rows mode_ratio_4 and mode_ratio_16 (bank block runs at the model's
       calibrated code), and mode4_model_cutoff and mode16_model_cutoff
       (calibration bench, every corner); the transistor step at Ci/Cs = 4
       after calibration at typical (``make mode4``).
   * - 29
     - serious
     - Bank leakage, kickback and a five-level q(v) explain at most 2.8 mV of
       the 7.9 mV between the model's calibrated trim code and the
       transistors'.
     - The difference is found on the transistors first, out against the
       model at each strobe, before the correction moves. Out ran 2.4 mV
       low from the reset release and 1.5 mV low at full scale, and the
       comparator decided low up to 6 mV above vmid. The causes were the
       reset switches' channel charge (dummies added), the DAC's full-scale
       error (now a block run of the model), the comparator hold on the
       vmid source (now behind 10 kΩ) and the bench's time step at the
       strobe (breakpoint windows and a check). The correction stays at two
       steps.
     - Row calibration_code_agreement (step bench, every corner) holds the
       two calibrated codes within 3 of each other; they lie one apart at
       typical (signoff sim, step bench, commit 5155e4e). Rows
       reset_release_step (share bench) and the step bench's check of the
       time step at every strobe. The last code of difference stays open
       (model_calibration_code in ``signoff/pending``).
   * - 30
     - minor
     - ci3 sits 54 fF above ci1 and ci2 at every ratio, so the three poles are
       not equal.
     - ci3's always-on segment trimmed to match on the block run
       (creduce 0.374 pF).
     - Row pole_match (calibration bench, every corner, ci3 less ci1 within
       ±20 fF at the calibrated code).

Review of the model, logic and datasheet
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 31
     - moderate
     - A start that comes while a ratio change runs is dropped without
       notice.
     - ennaf_cal holds the start and begins the calibration when the ratio
       change ends.
     - Case start_during_ratio_change of the logic bench (row logic_bench),
       and the held-start checks of tests/test_cal.sv.
   * - 32
     - moderate
     - Every whole-circuit bench applied vrefh, vrefl and vmid while vdd was
       still 0 V, which forward-biases the n-wells under the precharge
       switches and the comparator pair.
     - The datasheet gives a power-up order, and every bench with a supply
       ramp applies the references after vdd.
     - benches/sources.inc (step, whole and profile benches) and the dnl
       bench.

Review of the plan after two cost attempts
------------------------------------------

After the second attempt at the cost of verification, the plan's sections on
the model and on the CI budget were read again.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 33
     - moderate
     - The model row cannot see the model's compare path. A model that
       strobes after the 21st share in place of the 22nd compares at 0.4786
       of the step in place of 0.5079, lands at Ci/Cs = 7.73 and calibrates
       4.6% high, at 245 to 250 kHz, which is inside 228 to 252 kHz. At the
       transistors' trim code its filter still agrees with theirs within
       0.33%.
     - The step bench also calibrates the model with ennaf_cal and prints
       both calibrated trim codes side by side, and a row of the project's
       own holds them within 3 codes of each other. They lie 1 to 2 codes
       apart, and the late strobe puts them about 6.5 codes apart.
     - Row calibration_code_agreement of the project's own (step bench,
       every corner).
   * - 34
     - moderate
     - The plan's model section still had the model bench step the
       transistors on its own at trim code 16. Built as written, either no
       bench prints the locked model figure, or both benches run and CI
       carries about 3 × 106 more whole-circuit samples, some 90 CPU-minutes.
     - The model is compared with the transistors on the step bench at the
       calibrated trim code, and the model bench is removed.
     - Row model_cutoff (step bench, every corner).
   * - 35
     - moderate
     - The model row set only an upper limit of 3%. Once the figure is
       signed, a model that lacks the 45 fF of the share network on the bus
       reads -4.0% at fast_hot and passes.
     - The row holds the signed figure within -3% to +3%. The measurement's
       tests feed a model step 4% high and one 4% low against a known
       transistor step, and both read outside the window. A missing or
       garbled model record fails.
     - Row model_cutoff; the model_agreement cases of tests/test_model.tcl,
       run by make test.
   * - 36
     - minor
     - The budget mixed the figures of two hosts. Three step runs in
       180 CPU-minutes are 60 minutes each, over the 55-minute longest run
       that the plan set, and three runs of 60 minutes need 120 minutes on
       2 cores, not 110.
     - Every figure is given for one host. On the fastest, a sample takes
       about 15 s alone and 18 s with eight runs side by side, the slow_cold
       step run 52 to 62 minutes, and CI must end within 70 minutes, so a
       host 1.64 times slower ends within 115. A machine with 2 cores needs
       at least 170 minutes.
     - Wall time and CPU minutes printed by .ci/run; the bench time-outs of
       the sign-off configuration; item ci_time in ``signoff/pending``.
