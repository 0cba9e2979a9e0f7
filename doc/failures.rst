Design failures
===============

Each entry is a failure met while the circuit was built, checked at the
corners of the specification and drawn: what failed, the cause, and the fix.

DAC core and logic
------------------

Operating point at slow_cold
   The operating point failed at slow_cold. With the precharge open, bus and
   bridge float and the switches leak almost nothing at -20 C. The block bench
   now starts with the precharge closed.

Full-scale offset of 12 mV
   Code 1023 landed about 12 mV (16 LSB) above vrefh. The bus precharge switch
   leaves about 12 fC of channel charge on the bus as it opens, which would move
   the calibrated cutoff by about 1%. A 10.7 fF capacitor from the bus to a
   complement of the precharge gate, taken three inverter delays later, leaves
   -1.1 to +1.1 mV over the corners.

Bus kicked 0.19 V above vrefh
   Fast drive-line edges coupled through the driver PMOS into the floating array
   at the end of phase 1. The driver PMOS was shrunk from 0.5/0.4 to 0.2/0.16
   and the drive gate got a 2 µm long pull-up, which leaves 0.058 V or less.

phi1e lead of 0.20 ns at slow_cold
   One buffer drove both precharge gates, so phi1e lagged. The core now buffers
   the precharge gate itself, which restores a lead of 0.30 ns.

Wide single-finger PMOS
   A 20 µm single-finger PMOS measured 25% more resistive than the same width
   in 2.5 µm fingers, so the precharge switches use fingers of 3.5 µm.

Sharing network and integrating capacitors
------------------------------------------

Bootstrap fought at turn-on
   A PMOS tying the control node to the boost node, gated by the lifted gate,
   fought the pull-down, so the gate reached only 0.8 V above the node and the
   plate dipped to -0.3 V. It was removed, and a weak PMOS on the phase holds
   the control node.

Bootstrap plate anchored early
   An NMOS that tied the bootstrap plate to Ci on a buffered phase let the plate
   rise before the gate, so the charge PMOS clamped the boost node to vdd. It
   was removed.

Plate ground raced the gate
   A plate-ground switch on phi_b raced the gate discharge at turn-off. It is
   now one NMOS on a buffered phi_b, which grounds the plate only after the gate
   is down.

Charge lost in every share
   About 10 fC went from bus and Ci to ground in each share, the charge that
   lifts the bootstrapped gate. A latch set by the select phase and cleared by
   phi1e now drives 8.3 fF from the bus and returns it, which leaves at most
   3.3 fC at any corner or level.

Operating point at slow_cold in the share bench
   Nodes held only by off switches gave no operating point at -20 C. The bench
   sets rshunt to 1e10 ohm, which draws at most 100 pA.

Longer bank switches leaked more
   Lengthening the bottom-plate switches from 0.13 to 0.5 µm, to cut their
   leakage, raised it from 3.1 to 22 nA/µm at ff 85 C, because the longer
   device has the lower threshold. The switches are stacks of minimum length.

Ci at Ci/Cs = 4 raised by the stacked switches
   Two equal devices of twice the width in each stack raised Ci at Ci/Cs = 4
   by 4.9% through the junction on the plate. The device at the plate is now
   1.5 times and the one below 3 times the width of a single switch, which
   leaves 4.4% (3.739 to 3.904 pF at fast_hot) and 1.5% at Ci/Cs = 8. The trim
   takes it up at calibration.

Stale bank capacitances with a weaker shunt
   With rshunt at 1e11 ohm, to read less of the bench's shunt current in the
   leakage figure, the AC operating point failed at slow_cold and the bench
   printed the last good capacitance three times over. The shunt is back at
   1e10 ohm, so bank_leak_na includes about 3.5 nA of it.

Bootstrap control devices over the oxide limit
   The control devices of each bootstrap (xxk, xxp) saw 1.63 to 1.68 V, over
   the 1.65 V that the kit allows across a thin gate oxide. They are now thick
   oxide. At 2 µm and 0.5 µm their overlap kicked the control node to
   1.72 V, which put 1.77 V on xtop and xxn and took the injected charge at
   1.0 V to -5.7 fC. At 0.3 µm and 0.15 µm every thin-oxide device stays at
   or under 1.55 V and the thick ones under 1.63 V.

Phase generator and comparator
------------------------------

phi1e lead of 0.296 ns
   With the shortest delay cell phi1e led phi1 by only 0.296 ns at typical.
   The phi1e lead now comes from sg13g2_dlygate4sd3_1, whose long-channel stages
   barely move over corners (0.47 to 0.69 ns), and the gaps from
   sg13g2_dlygate4sd2_1.

Select-phase edges of 74 ps
   sg13g2_buf_4 drivers gave 74 ps edges at fast_hot. sg13g2_inv_2 gives 92 to
   276 ps over the three corners of the specification, and 82 ps at ff, 1.26 V
   and -20 C.

Select phases of 8.32 ns
   Driving each complement from its true output cost about 0.2 ns of overlap.
   Driving the complement from the decode directly gives 8.47 ns at slow_cold.

NMOS comparator kickback
   With an NMOS pair and a tail switch, the sources floated up to 0.57 V
   between strobes, and each strobe drew 67 fC from out (8.4 mV on 8 pF), read
   as a 4 to 5 mV offset. An NMOS pair with grounded sources cut the kickback
   to 1 mV but sat in deep triode, so offsets went above 8 mV. The comparator
   now has a PMOS pair (13/0.5 µm).

PMOS kickback at fast_hot
   The PMOS pair alone drew 2.6 mV before the decision at fast_hot. Half-size
   PMOS devices on the inverted strobe cancel part of it, which leaves 1.7 mV.

Offset from the vmid source
   With only 50 ohm on inn against 8 pF on inp, the common-mode kick gave 1 to
   4 mV of offset. An 8 pF cap_cmim on inn inside the comparator balances the
   two inputs at Ci/Cs = 8.

Comparator offset sigma of 2.48 mV
   Over 30 fixed-seed mismatch samples the offset sigma was 2.48 mV (3 sigma
   7.4 mV against the budget's 6 mV). The threshold mismatch of the pair
   (1.36 mV on these seeds), its length mismatch and the latch's, referred
   through a low pair gain, add up. A larger latch changed nothing (2.57 mV),
   because its larger capacitance raised its weight as much. A pair of
   8 µm² each with a 0.75 µm tail, which holds the pair near weak inversion,
   gives 1.76 mV. Doubling the pair area instead gave 3.4 mV of kickback and
   7.1 ns to resolve, and was rejected.

Whole circuit and benches
-------------------------

No code reached the DAC in the whole bench
   The code source ran in Icarus through d_cosim with one 37-bit output port,
   and ngspice stalled at the first time step. A d_cosim port of more than 32
   bits stalls it (31 and 32 bits ran, 33 did not). The source now has a 31-bit
   and a 6-bit port.

d_cosim vectors in reverse order
   The calibration logic showed trim 0 in reset where 16 was expected. The first
   node of a d_cosim instance lands on the most significant bit of a descending
   Verilog vector, so every output was on another node. The wrapper declares its
   vectors ascending ([0:5], [0:12]) so the first node is bit 0.

Two clock edges a sample in the Icarus logic
   The code source and ennaf_cal stepped twice on every rising edge of sample,
   10 ps apart, so the DNL bench converted every other code and the calibration
   counted two samples for one. The adc_bridge had thresholds of 0.4 and 0.6
   vdd, and a rising input passes through the unknown state between them, which
   Verilog takes as a second rising edge. The bridges now have one threshold at
   half of vdd.

Analog step control tightened by the bridges
   ngspice reduces trtol from 7 to 1 when XSPICE devices are present, which
   nearly doubled the time points of the whole circuit. The benches set xtrtol
   to 7, since their digital inputs are full-swing edges.

No operating point for the noise bench at slow_cold
   The noise bench failed at slow_cold before its first time point, because its
   static copy of the DAC was powered at full supply from the start and its
   bridge node was held only by off switches at -20 C. The copy now ramps with
   the main supply, and the bench gives -160.25 dBc/Hz at slow_cold
   (signoff sim, noise bench, schematic).

Block benches capped by their print step
   The DAC and share block benches first ran at 15 and 26 s a sample, because
   ngspice caps the internal step at the tstep given (20 ps). A tstep of
   0.1 to 0.25 ns brought them to 5 and 8 s a sample; the DAC's MSB step moved
   by 0.006 LSB or less.

Tight reltol doubled the run time
   With reltol at 1e-4 the whole circuit took about 36 s a sample, twice the
   time points of the default 1e-3. The whole-circuit benches use the default.

Whole bench ran twice
   The whole bench's sign-off run was still busy after twice its expected time.
   ngspice in batch mode runs the netlist's transient again after the control
   section when the deck has .meas lines. The control section now ends with
   quit.

Runs voided by time reversal in the Icarus shim
   The step run at fast_hot and 5 of the 30 DNL runs (seeds 2, 7, 20, 25 and
   26) printed "time reversal in Icarus Shim VPI", and signoff voids a run
   with any ngspice error. Every d_cosim instance had a delay of 1 ps, so each
   logic output cut an analog step already taken to 0.33 ps, and when a later
   step failed ngspice went back behind the Icarus time, which the shim cannot
   undo. Every d_cosim delay is now 1 ns, longer than the largest analog step
   of 0.5 ns. The outputs are used 20 ns later.

Cutoff at fast_hot 7% high
   The step bench at fast_hot gave 256.2 kHz after calibration (trim code 13),
   against 243.0 kHz at typical (code 18) and 243.3 kHz at slow_cold (code 17).
   The first attempt only recorded the miss. The step settled at 0.948 V
   against 0.995 V at typical, so the output sat 5% low and the search read
   the filter as slow. One bank at Ci/Cs = 8 with its top at 1.0 V drew 354 nA
   at fast_hot: the weak tie held the unselected 8Cs segment's bottom plate at
   the top plate's voltage, so its 56 µm minimum-length switch had 1.0 V
   across it with its gate at 0 V. As the second attempt, every bottom-plate
   switch is two NMOS in series whose middle node is held at vrefl while off,
   so the device facing the plate has its gate 0.2 V below its source. The
   share bench gives 11.2 nA a bank at fast_hot (bank_leak_na, worst of
   Ci/Cs = 4 and 8, trim codes 0, 16 and 31, about 3.5 nA of it the bench's
   shunt resistance) and a full-scale shortfall of 1.5 mV, and the step bench
   at fast_hot now gives 244.5 kHz at trim code 12 (signoff sim, step bench,
   schematic core). Returning the
   plates to vrefl with one switch was simulated and rejected: ci3 then
   follows the 24 mV kick that the bus precharge puts on vrefl early in phase
   1, right at the comparator strobe.

Phases bench read a phase 1 begun before its window
   At ss, 1.14 V and 85 C the phases bench printed phase1_on_ns = -30.7 and
   gap12_ns = 40.7, because phase 1 was still on at the start of its window at
   400 ns, so the fall it took belonged to the phase before. Every edge of
   phase 1 is now taken from 1 ns before the first phi1e rise after 400 ns,
   which gives 9.34 ns and 0.73 ns there.

Comparator bench of 3.5 minutes a run
   The offset came from a 6.4 µs ramp at a 20 ps step, 3.5 minutes a run, too
   long for 30 samples. A binary search with one strobe from rest a level, from
   a ±25 mV bracket down to 24 µV, takes 18 s.

Comparisons and vectors in the ngspice control language
   The first drafts of the comparator search failed. Inside let, > is a
   redirection (gt compares), and the vectors of a plot are gone after the
   next tran, so values are carried from one run to the next in set
   variables.

Whole circuit far slower than planned
   A timed run of the whole circuit (the noise bench at typical, with its
   static copy of the DAC) took about 21 s a sample, against the plan's 1 to
   4 s, because the circuit holds about 900 PSP transistors and needs about
   400 time points a sample. Record lengths were set from it: the whole bench
   runs 198 samples and the DNL bench converts at 20 ns. CI takes well over
   the 30 minutes aimed at; its time is printed by .ci/run.

Drawn DAC core
--------------

Compensation capacitor open in LVS
   The bottom plate of the injection compensation capacitor was open, because
   its Metal5 tab missed the via stack. The tab was widened.

Minimum area, NBL and tap errors in DRC
   Bare via landings broke the Metal1 to Metal3 minimum area, a 0.78 µm ntap
   broke NBL.a, and a ptap lay over a kit cell's NMOS. Landings are now
   0.45 µm pads, taps are 1 µm wide, and the tap was moved clear of the cell.

Metal5 shields 0.21 µm from the unit plates
   The grounded Metal5 shields beside the bus rows were drawn at the
   0.21 µm of Mn.b from the unit plates, which broke M5.e (0.24 µm when one
   line is wider than 0.39 µm over more than 1 µm) in 19 places. The kit's
   deck passed it, because it measures that rule only between a metal and its
   own wide part. The shields now keep 0.24 µm, and `make wide-space` reads
   the wide-line rules flat in CI.

Bridge node loaded with 26.8 fF
   The first extraction put 26.8 fF from the bridge to ground. TopMetal1
   strips crossing the gaps between units fringed into the substrate (about
   37 aF/µm of edge), and a long wire ran to a distant switch. The units now
   sit at a 6 µm pitch under sheets that cover their bottom plates, and the
   switch sits next to the bridge sheet.

Extracted DNL of 16.7 LSB
   Bus wires (the bottom-plate lines of the bridge capacitor and the dummy,
   and a bus pickup) ran beside plate tracks and coupled 5 to 10 fF onto the
   bus. No bus wire now runs inside the array, both bus pickups run outside
   the ring, and the bridge capacitor sits outside the array.

LSB plate coupled to the bus
   The edge of the lower bus sheet coupled 0.5 fF to the lsb4 plate tracks.
   Grounded Metal5 now covers those tracks.

Bridge capacitor and bus port in LVS
   The bridge capacitor was first turned over in the layout only, and later
   the bus label fell off its metal after rerouting. The schematic now has the
   capacitor's top plate on the bus, as drawn, and the label was moved.

DNL drifting with code at slow_cold
   At slow_cold the DNL of the extracted core grew with code, up to 0.95 LSB in
   one variant. Coupling between plate tracks kicks plates that their weak
   drivers cannot restore within phase 1, and the part of that kick from MSB
   to LSB plates changes with the code. The MSB tracks now sit together, each
   long one beside a short one, the long tracks run on Metal2, the LSB tracks
   are set apart, and the channel pitch is 1.05 µm.

Metal3 notch and minimum area on the channel tracks
   Via landings on the tracks themselves made notches, and short tracks broke
   the minimum area. No landing pad sits on a track, and every track is at
   least 0.6 µm long.

Models configuration DNL of 0.32 to 0.51 LSB
   With Cb sized on the extraction, the schematic core without its wiring
   gave 0.32 to 0.51 LSB over two samples. The models configuration now
   simulates the extracted core too.

Model and its block runs
------------------------

Ci read 89 fF high at typical
   The first bank run read Ci at Ci/Cs = 4 as 3.870 pF alone and 4.041 pF with
   all three banks probed at once. The reset register of ennaf_share has no
   reset pin, and the operating point found it set by direct iteration at
   typical, so the channels of the 20 µm reset switches counted on every ci.
   Gmin stepping from zero (option noopiter) finds it clear at every corner
   (3.781 pF), and each bank is now read alone while the others are held.

Reset check read the AC phasor
   The bus and bank runs were meant to fail if the reset register came up
   set, but they read v(xshare.reset) after the AC analysis, which is the
   small-signal phasor of that node and not its level, so the check could
   never fire. Both runs now keep the operating point and read the reset
   level from it (6.1e-8 V at typical, 4.5e-6 V at fast_hot and 2.0e-9 V at
   slow_cold). The corrected check caught the register set when the bank run
   was tried with a gmin factor of 100.

Bank run by gmin stepping at every code
   The bank run took 3.7 minutes a corner, because each of its 288 AC points
   found a fresh operating point by gmin stepping. It now makes one
   s-parameter run a code with a 10 mΩ port on each ci, which reads each bank
   with the other two held (96 operating points), and starts each operating
   point by direct iteration from nodesets that hold the reset register clear
   and the middle nodes of the bottom-plate switches at vrefl. Without the
   middle-node nodesets direct iteration failed at most codes, and with the
   default reltol and vntol the nodes that only leakage sets (a segment off at
   -20 C) stopped up to 0.3 mV short, 0.04 fF on ci, so the run keeps
   reltol = 1e-7 and vntol = 1e-9. Every one of the 288 values is unchanged at
   the three corners, and the run takes 24 s in place of 149 s at typical.
   Gmin factors of 100 and 1,000 left the register set.

Model bench's transistor step stopped at slow_cold
   In CI the model bench's step deck stopped at slow_cold 159 ns into the
   supply ramp with a time step too small at vdd, while the step bench, with
   the same circuit and ramp, ran through. The deck releases cireset from a
   kit register clocked by sample, and with the register's clock pin on sample
   itself the ramp failed. Clocked from a buffered copy of sample, the deck
   ran through at all three corners on the netlists of that CI run (ngspice
   alone), with the cutoff at typical and fast_hot within 0.01 kHz of CI.
   The deck was later removed with the model bench.

Bank values cut in two by ngspice notes
   ngspice writes its notes on gmin stepping to stderr, and with both streams
   in one file a note landed in the middle of a printed capacitance, which the
   driver rejected. stdout and stderr now go to separate files, and both are
   searched for errors.

Calibration logic and flow
--------------------------

Fault build failed in CI
   The layout fault driver_pitch failed to build in one CI run with "No such
   file or directory: /tmp/via_stack_code_pre.py". The kit's PCell library
   writes each preprocessed module to a fixed name in the temp folder and
   deletes it after loading, so two KLayout runs at once (the two core faults
   are built in parallel copies) removed each other's file. Every KLayout run
   of the Makefile now has a temp folder of its own under build/.

Routing four minutes long
   With the platform's own tracks, ennaf_cal took 4 min 5 s through the flow,
   134 s of it in detailed routing, because the tracks miss the cells' grid.
   Tracks at 0.48 µm and 0.42 µm on Metal1 to Metal5 and a global-routing layer
   adjustment of 0.3 bring the run to about 2 minutes.

Hold slack read at one corner
   With no corner list the flow timed and repaired typical only and reported
   0.136 ns of hold slack, while the same layout had 0.073 ns at the fast
   corner. The flow now times and repairs the slow and fast corners together,
   and a hook in its final report writes the slack of each corner.

Verification cost
-----------------

Trapezoidal integration moved the step
   On the slower host a whole-circuit sample took 19.7 s with gear
   integration and 14.6 s with trapezoidal (profile bench at typical, 20
   samples of the first calibration trial), with 1,317 Newton iterations a
   sample in place of 1,660. On the transistor step at trim code 16 the
   trapezoidal run drifted below the gear run by about 35 µV a sample and
   ended 0.8 mV (1 LSB) low after 20 samples, and the cutoff read from 28
   samples moved by 0.15%, against the 0.1% that a cheaper setting must
   keep. The whole-circuit benches keep gear. The DNL bench moved by at most
   0.03 LSB (0.142, 0.305 and 0.161 LSB against 0.145, 0.277 and 0.160 LSB
   at the three corners, extracted core alone), within the 0.1 LSB that a
   setting must keep, and runs trapezoidal, a fifth faster.

Larger time steps saved nothing
   A largest step of 1 ns or 2 ns in place of 0.5 ns left the Newton
   iterations of 28 samples within 3% (58,199 and 60,561 against 60,024),
   because the time points crowd at the clock and phase edges. The step
   stays at 0.5 ns.

Looser charge tolerance stopped the transient
   A charge tolerance (chgtol) of 1e-13 or 1e-12 in place of 1e-14 cut a
   sample to 9 s and 3.5 s, but every run with it stopped with a time step
   too small: trapezoidal at 0.31 to 0.89 µs and gear at 0.74 µs of the
   transistor step, each with trouble at vdd. It was not kept.

A 48-sample step read 0.3% low
   The step record was first cut to 48 samples after the step, continued by
   the fitted three-pole tail. On the transistor steps of the model bench at
   trim code 16 that read gave 248.66 kHz against 249.39 kHz by the
   96-sample read at typical (-0.30%), and -0.33% at fast_hot, against the
   0.1% within which the new read must agree with the old. The transistor
   step is not an exact three-pole step (ci3 is larger than ci1 and ci2, and
   the select-gate charge follows the level), so a tail fitted to its rise
   decays too fast. Over 72 samples that read agreed within 0.09% on the
   same steps, but the calibrated steps of the CI run of 519965b read 0.13%
   to 0.16% below the 96-sample figures of the earlier build (244.4, 241.5
   and 244.2 kHz). The tail is now fitted to the second half of the record,
   which its slowest settling sets, and 72 samples read the model's steps
   within 0.04% and the calibrated steps within 0.09% of the 96-sample read,
   with the attenuation of the model bench's transistor steps 0.05 to
   0.09 dB lower. The step benches record 72 samples after the step.

Calibrated model record one share late
   With the fitted-tail read, the calibrated model read 247.1 kHz against
   240.7 kHz for a long record. The model bench read done in the same time
   step as the sample edge that set it, before the edge had settled, so it
   left the wait one sample late and its record began one share after the
   step, while the read takes the first value as the level before the step.
   The bench now reads done 1 ns after the edge, the record starts at the
   reset level, and the model's cal_samples is 130, as on the transistors,
   in place of 131.

Cost of a whole-circuit sample unchanged
   The step circuit with its references applied after vdd cost what the
   earlier one did a sample. On the profile bench (20 samples of the first
   calibration trial at each corner, schematic blocks, extracted core, gear,
   largest step 0.5 ns) both took 321 to 324 time points, 1,638 to 1,774
   Newton iterations, 69 to 80 rejected points and 24.9 to 26.9 CPU-s a
   sample over the three corners, each within 1% of the other, with seven
   runs sharing the 8 cores. About 90% of the time is device evaluation of
   the 1,130 PSP transistors of the circuit and the bench's drivers.
   The same samples took 15.5 s each at typical with ngspice alone on
   another day and 15.9 s with six runs side by side, so the speed of the
   host on the day, not the load, set the 25 s. Only the number of samples
   came down.

CI over its budget, attempt 1
   The clean-clone CI of 519965b took 6,768 s and 669.9 CPU-minutes on the
   slower host, against 30 minutes and 200 CPU-minutes. A whole-circuit
   sample costs 20 to 26 s there with eight runs sharing the cores, the step
   run at slow_cold needs 216 samples (92.8 minutes), and the whole bench
   starts only after the 30 DNL samples (its run ends about 102 minutes in).
   Fewer samples (1,063 against 1,265) and a trapezoidal DNL bench are kept;
   no setting that lowers the cost of a whole-circuit sample kept the
   figures. The item ci_time stays open in ``signoff/pending``.

Step control options left a sample's cost unchanged
   On the first microsecond of the step bench at typical (ngspice alone, ten
   samples of the first calibration trial), itl4 of 4, 5 and 7 and trtol of 4
   gave exactly the iterations and time points of the landed settings, and a
   largest step of 0.25 ns took 9% more iterations. ngspice takes its
   truncation tolerance from xtrtol once XSPICE devices are present. A
   reltol of 2e-3 took 17% fewer iterations, but the output had already
   moved by up to 0.21 mV within seven samples, a quarter of the drift that
   failed trapezoidal integration, so it was not carried to the whole-circuit
   benches.

Clock edges without breakpoints stopped the transient
   Most of a sample's 323 time points sit at the clock edges. Each 100 ps
   edge of the bench clock is two breakpoints, after each of which ngspice
   restarts at a tenth of the step, and every falling edge, which the
   Johnson counter ignores, takes about 18 points. Only 60 points a sample
   are the 0.5 ns largest step. A clock with the same 100 ps edges from a
   behavioural source, which sets no breakpoints, stopped with a time step
   too small at 310 ns, where the first fall of sample went 1.2 V within one
   0.2 ns step, and a clock with 1 ns falling edges stopped the same way in
   the middle of its first fall, at 345 ns. The bench clock keeps its pulse
   source.

DNL bench driven through 36 line buffers
   The DNL bench took 2.5 to 3 CPU-minutes a run, 36 runs a CI. Its 36 line
   buffers held 144 of its 424 transistors. Each code line is now driven by
   its bridge through 1.7 kΩ, the output resistance of an sg13g2_buf_1 at a
   rising edge (1.4 to 2.0 kΩ over the corners), into the same rhigh, with
   the buffer's delays (110 ps rising, 85 ps falling) in the XSPICE gate, so
   the drive lines rise within 10 ps of the buffered ones at typical. The
   bus is read 8.3 ns after the lines move and the rhigh is 16 to 109 kΩ, so
   the buffer's resistance does not reach the read. The supply ramp is
   50 ns and the pattern has one lead-in conversion in place of four. Run
   side by side with the old deck on the same mismatch draws, DNL moved by
   at most 0.0068 LSB (0.3048 to 0.3116 LSB at slow_cold, where the fixed
   delays leave the lines about 20 ps early) and the LSB by at most 0.0005%,
   at 1.6 to 2.6 times less CPU. With the buffers gone the mismatch draws of
   each seed changed, so the 30 samples are new draws. These were tried and
   not kept: phi1 from the phi1e source through a delayed bridge (bus
   settled 0.17 to 0.19 mV low), sample without its pulse source (the bus
   rang 6 µV at the read, because the pulse corners restart trapezoidal
   integration and damp its ringing), the fall of sample moved 2 ns (DNL
   0.19 to 0.24 LSB), a largest step of 1 ns (+0.005 LSB), and a shorter
   conversion (the bus still moves 9 µV after the read at slow_cold).

Share bench kept its cost
   The share bench takes 6 to 7.5 CPU-minutes a corner, 92% of it in one
   800 ns transient whose 20 samples each feed a figure (reset, pole, charge,
   on-resistance, oxide voltage). Its select-gate charge moves by a few
   hundredths of a femtocoulomb when the start of the run moves by microvolts: at
   fast_hot, noopiter moved the start by 5 µV and qinj_0p2_fc from 0.985 to
   0.956 fC, and a deck that builds the probe bank and the share network
   apart (1.35 to 1.42 times cheaper) moved qinj_0p2_fc by -0.029 fC and
   qinj_span_fc by +0.043 fC, against 0.01 fC. reltol = 1e-3 moved the
   charges by up to 0.7 fC and a largest step of 0.5 ns the on-resistance by
   13 Ω. The bench is unchanged.

Charge run and comparator search near their old cost
   The model's charge run (q(v) of each select gate) took 68 s at typical and
   carries about 0.1 fC of numerical error of its own against reltol = 1e-5,
   so every cheaper setting moved q past 0.005 fC (a largest step of 0.2 ns
   by 0.053 fC, dropping its first sample by 0.043 fC) and it is unchanged.
   The comparator search reads an offset binned to 24 µV whose threshold
   moves by microvolts with step and strobe timing: a 1 ns strobe moved one
   sample's threshold by 100 µV. The search now strobes 10 ns into each run
   and stops after its read, and the model's block run takes the offset
   alone without the figure run, 1.3 times cheaper for the bench and 2.4
   times for the block run, with the same offsets.

CI over its budget, attempt 2
   The clean-clone CI of ee17e38 took 4,262 s and 430.0 CPU-minutes on 8
   cores, with SIGNOFF PASS on both configurations, against 30 minutes and
   200 CPU-minutes. The same host ran the unchanged step runs 1.37 times
   faster than in the CI of 519965b (67.0 against 92.8 minutes at
   slow_cold), so the two totals do not compare directly. The runs of the
   block benches, block runs and faults came down from 269 to 107 minutes
   (DNL bench 127.9 to 40.6, the core's DNL runs and faults 45.9 to 13.9,
   calibration and sfdr 30.2 to 12.5), which is about 90 minutes at the
   speed of this run, and the whole bench's holds around its full-scale
   steps went from 12 to 8 samples (151 samples in place of 163). The
   whole-circuit samples of the step, whole and model benches, about 315 of
   the 430 minutes, cost what they did: no integration or step setting kept
   the figures, and a clock without breakpoints stopped the transient. The
   item ci_time stays open in ``signoff/pending``. To reach 200 CPU-minutes
   on this host, a whole-circuit sample would have to cost about a third of
   what it does, through fewer PSP devices or fewer Newton iterations a
   sample.

No cheaper tolerance kept the step
   Against a reference run at reltol = 1e-4 with a largest step of 0.1 ns,
   the landed setting (gear, reltol = 1e-3, largest step 0.5 ns) left out
   0.32 mV off after 22 samples of the step, trapezoidal integration
   1.11 mV and chgtol = 1e-13 1.01 mV. At the compare 1 mV is 0.19% of the
   cutoff, more than the 0.1% that a cheaper setting must keep, so the
   landed setting stays.

Model compared on a transistor step of its own
   The model bench ran a transistor step of its own at trim code 16 beside
   the step bench's calibrated steps of the same circuit, 3 × 88
   whole-circuit samples and 79.6 minutes of runs in the CI of ee17e38. The
   step bench now makes the model's block runs of its corner while its
   transient runs, calibrates the model with ennaf_cal and steps it at the
   trim code of the transistor calibration. The model bench and its step
   deck were removed.

Whole-circuit benches driven through kit buffers
   The whole bench drove its 37 code and logic lines and its two static
   levels through sg13g2_buf_1 cells (156 PSP transistors), and the step
   circuit its 11 logic lines and its code level (48), all evaluated at
   every time point. Each line is now a bridge with the buffer's delays (an
   XSPICE d_buffer of 65 ps rising and 70 ps falling, measured on
   sg13g2_buf_1 into a gate at typical) through 1.7 kΩ, the buffer's rising
   output resistance at tt, into the device pin. Each static level is 1.7 kΩ
   to the driver supply or to ground. Both benches also start as the DNL bench
   does: vdd in 50 ns, the references from 50 to 62.5 ns and the
   clock at 75 ns, in place of 200 ns, 200 to 250 ns and 300 ns, with the
   reset of ennaf_cal still released 85 ns after the first clock edge. The
   step deck runs 8.26 µs in place of 8.64 µs (about 206 samples, the last
   read at 8.247 µs), and the whole bench about 5.6 samples fewer as well.
   Run at typical with signoff sim (extracted core, schematic blocks), the
   whole bench gave a fit error of 1.2193 LSB and 91.313 µW against 1.2074
   LSB and 91.321 µW from the old deck run beside it, with the same peaks of
   bus and bridge node, in 40.8 minutes against 46.5. The step bench, run
   with the 8.415 µs transient before the tail was cut, gave 244.207 kHz,
   42.612 dB and 0.621 LSB at trim code 19, against 244.21 kHz, 42.61 dB and
   0.62 LSB at the same code in the CI of ee17e38.

Step command bench without ROOT
   The first run of the step bench as a command bench stopped at once:
   ngspice could not read the variable ROOT, which a deck bench has from
   signoff but a command's own ngspice run does not, and with ROOT set the
   Icarus shim still got the unexpanded path "$root/build/rtl/...", because
   ngspice expands variables in an include path but not in the arguments of
   a d_cosim model. The driver now puts the project's path in place of ROOT
   in the deck and in every bench file that it includes before ngspice reads
   them.

CI over its budget, attempt 3
   The clean-clone CI of f4f0dcd took 4,005 s (66.8 minutes) and 357.1
   CPU-minutes on 8 cores, with SIGNOFF PASS on both configurations, within
   the 70 minutes set for the fastest host and 5% above the 340 CPU-minutes
   planned. The step runs took 59.2 to 63.5 minutes (about 206 samples
   each) and the whole bench 43.5. The 30-minute aim and the 200
   CPU-minutes stay out of reach, because the step run at slow_cold must
   calibrate for 130 samples before it records its step, and that run is
   the floor of the wall time. No cheaper setting kept its accuracy. A
   machine with 2 cores needs at least 179 minutes for the 357 CPU-minutes.
   A second clean-clone CI, of 06efd04 with the same benches, took 3,740 s
   and 327.0 CPU-minutes on the same host with the same figures, its
   slow_cold step run 58.7 minutes. The item ci_time stays open in
   ``signoff/pending``.

Calibrated modes and compare path
---------------------------------

Mode ratios of 0.526 and 1.949
   The first banks gave Ci/Cs of 4.19, 7.97 and 15.53 at the calibrated
   code, because a segment that is switched off leaves its switch junctions
   and bottom-plate parasitic on the top node and one that is switched in
   adds its capacitance less about 2%. The model then put Ci/Cs = 16 at
   127.0 kHz, outside 114 to 126 kHz. The segments and their trim arrays
   were resized on the bank block run for Ci4/Ci8 = 0.50 and Ci16/Ci8 =
   2.06 at every code (0.4999 and 2.0607 at typical). The junctions do not
   follow the MIM corners, so Ci4/Ci8 still moves by about 0.004 at fast_hot
   and slow_cold.

ci3 54 fF above ci1 and ci2
   The always-on segment of ci3 was reduced by 0.32 pF for the mixer input
   and the comparator, which left ci3 54 fF above the other two banks at
   every ratio on the block run (47 to 59 fF over the corners). creduce is
   now 0.374 pF, and ci3 is within 0.2 fF of ci1 at typical, within 10.5 fF
   and 12.3 fF at fast_hot and slow_cold.

Comparator decisions flipped by the time step
   In the step bench at typical the trial at trim code 22 decided low with
   out 2.1 mV above vmid. A reduced deck of the whole circuit (two shares
   and one strobe) reproduced it: with the bench's 0.5 ns largest step the
   decision flipped back and forth between +0.3 and +6 mV, while a 0.2 ns
   step or a reltol of 1e-4 gave the right decision within 0.5 mV. A 0.2 ns
   largest step everywhere costs 11% a sample (17.3 against 15.6 s in the
   profile bench at typical). Breakpoints every 0.2 ns for 6 ns around the
   end of each calibration trial gave the reduced deck a threshold of -0.22
   to +0.18 mV, and the step bench now fails a strobe taken with a step over
   0.25 ns.

Strobe windows on one clock edge
   The first breakpoint windows sat at the fall of sample that ends each
   trial at typical. At fast_hot the phase counter, which has no reset,
   started in another state, the strobes fell 20 ns earlier, and the step
   bench stopped on its check after the whole run (strobe at 1225.3 ns
   taken with a 0.5 ns step). The windows now cover the four clock edges on
   which the fall can land, with breakpoints every 0.4 ns, which hold the
   step to 0.21 ns at about 60 time points a window.

Comparator hold tied to the vmid source
   The 8 pF hold on inn sat directly on the 50 ohm vmid source and lost its
   strobe kick in 0.4 ns, while ci3 on inp kept its own, so the threshold in
   circuit sat 0.3 to 1.4 mV above vmid over the corners. The hold is now
   8.9 pF behind 10 kohm, so both gates keep the same kick until the
   decision, and the offset search of the comparator bench strobes with inp
   floating on 8.9 pF as in circuit.

Reset release 2.4 mV below vrefl
   The 20 um reset switches put their channel charge on each Ci as cireset
   fell, and the calibration step started 2.38 mV below vrefl at typical
   (-1.84 to -2.78 mV over the corners in the share bench). A 10 um dummy on
   each Ci, driven by the inverse of the reset, now takes it back
   (reset_step_mv, -0.05 to -0.09 mV).

Select-gate charge span of 3.5 fC
   The net charge of a share changed by 3.04 to 3.55 fC over 0.2 to 1.0 V.
   The PMOS of the select gate was not the cause: taking it down to 0.15 um
   moved the charge by under 0.1 fC, because its channel gives back what it
   took. The charge that follows the signal is that of the bootstrap, whose
   plate and gate are lifted from bus and Ci by the node voltage and emptied
   to ground. A smaller select NMOS (1.35 um), boost capacitor and plate
   devices, with the charge return reduced to match, give 1.77 to 2.62 fC,
   and the worst on-resistance at slow_cold rises to 963 ohm against 1.2
   kohm.

Select-gate charge read with an unsettled bus
   The model's SFDR at slow_cold read 59.1 dBc from a second harmonic that
   one bank alone showed. The charge run set the bus through a transmission
   gate that left it 28 mV short of 0.6 V at slow_cold, and the share that
   closed the gap put 0.6 fC of bus parasitic into bank 1's reading at that
   level. Bus and Ci are now set through ideal switches in that run, and q(v)
   is read at five levels.

Singular fit of a settled model step
   The first mode figures fitted the tail of a 300-sample model step at
   Ci/Cs = 4, whose second half had settled to the last digit, and the fit
   stopped as singular. The model's steps at Ci/Cs = 4 and 16 are now 1024
   samples long and read without a fitted tail.

Mismatch sample stopped in the supply ramp
   Sample 5 of ``make cutoff-mismatch`` stopped 30.5 ns into the supply
   ramp with "timestep too small" and no cause named. The nominal corners
   ran through. Swapping either the new comparator or the new sharing
   network back to its earlier schematic let it through as well, so the
   collapse hangs on no one device. A shunt of 1 pA per volt from every node
   to ground (rshunt of 1 Tohm) in the step circuit takes the sample
   through the ramp, checked over the first 40 ns. The sweep recorded in
   doc/sweeps.rst ran before this shunt and holds seven samples.

Whole bench stopped in the supply ramp
   With the Metal5 shields of the core moved from 0.21 to 0.24 µm off the
   unit plates, the whole bench at typical stopped 33 ns into the supply
   ramp with "timestep too small", after singular-matrix warnings at a node
   of the phase generator's delay line. The whole bench had no shunt, and
   the same 1 Tohm shunt as in the step circuit takes it through the ramp
   (checked over the first 200 ns).
