Sweeps outside CI
=================

Three runs are too long or too wide for CI. Their configurations are in
``sweeps/`` and they are run by make targets. Every figure below comes from the
schematic of the blocks, with the DAC core from its extracted layout.

Crossed corners
---------------

``make crossed`` runs the four block benches (dac_block, share, phases and
comparator) once at each crossing of the specification's ranges that the
three sign-off corners do not cover. The two passive crossings keep the
supply and temperature of slow_cold and fast_hot and turn only the MIM and
resistor corners, so every balance of a transistor's charge against a MIM
capacitor swings to the side that the sign-off corners do not reach.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - MIM and resistors
   * - slow_hot
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - fast_cold
     - ff
     - 1.26 V
     - -20 C
     - bcs
   * - slow_bcs
     - ss
     - 1.14 V
     - -20 C
     - bcs
   * - fast_wcs
     - ff
     - 1.26 V
     - 85 C
     - wcs

The run was made with ``make crossed`` (signoff sim, 2 cores, 14.7 minutes)
on the blocks before the present sharing network, comparator and banks, and
has not been run again on them. The phases bench at slow_hot misread phase 1 in that
run and was run again alone after its fix (``signoff sim
sweeps/ennaf_crossed.toml phases --corner slow_hot``); the phases row for
slow_hot below comes from that second run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - slow_hot
     - fast_hot_low
     - fast_cold
     - slow_bcs
     - fast_wcs
   * - smallest non-overlap gap (ns)
     - at least 0.3
     - 0.634
     - 0.397
     - 0.316
     - 0.597
     - 0.346
   * - phi1e lead, rise and fall (ns)
     - at least 0.3
     - 0.77
     - 0.54
     - 0.40
     - 0.66
     - 0.48
   * - select phase, both polarities on (ns)
     -
     - 8.364
     - 8.924
     - 9.167
     - 8.521
     - 9.048
   * - phase order errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - MSB step (LSB)
     -
     - 0.916
     - 1.086
     - 1.100
     - 1.020
     - 1.025
   * - full-scale error (mV)
     - within 1.1
     - -4.05
     - -1.56
     - 0.00
     - -0.61
     - -3.00
   * - bus and bridge peak above vrefh (V)
     - at most 0.1
     - 0.039
     - 0.043
     - 0.041
     - 0.038
     - 0.043
   * - plate edge, smallest (ns)
     - at least 1
     - 2.61
     - 1.39
     - 1.36
     - 2.08
     - 1.72
   * - precharge switch (ohm)
     - at most 130
     - 116.4
     - 76.9
     - 74.9
     - 107.9
     - 80.1
   * - select gate, largest (ohm)
     - at most 1200
     - 654
     - 555
     - 405
     - 693
     - 452
   * - net select-gate charge, worst (fC)
     - within 10
     - 2.99
     - -2.65
     - -2.23
     - -1.53
     - 2.73
   * - its change over 0.2 to 1.0 V (fC)
     - at most 3
     - 3.04
     - 3.55
     - 3.42
     - 3.15
     - 3.61
   * - thin-oxide gate to source or drain (V)
     - at most 1.65
     - 1.387
     - 1.402
     - 1.548
     - 1.383
     - 1.546
   * - thin-oxide gate to bulk (V)
     - at most 1.65
     - 1.957
     - 1.908
     - 2.017
     - 1.930
     - 2.048
   * - comparator resolution at 1 mV (ns)
     - at most 5
     - 3.79
     - 2.36
     - 1.71
     - 4.40
     - 1.92
   * - comparator kickback (mV)
     - at most 2.5
     - 1.39
     - 1.73
     - 2.19
     - 1.26
     - 2.29

Every block works at every crossing. Three figures miss the plan, and each
stands in the open items: the full-scale error at slow_hot and fast_wcs,
where the MIM corner moves the compensation of the precharge injection
(crossed_fullscale), the change of the select-gate charge over the signal
range (select_gate_charge_span), and the gate-to-bulk voltage of the
bootstrapped select gates while their channels are inverted
(select_gate_oxide). The fastest select-phase edge is 82 ps at fast_cold.

Calibrated cutoff over mismatch
-------------------------------

``make cutoff-mismatch`` runs the step bench at typical over 8 fixed-seed
mismatch samples and prints the cutoff and trim codes of each. It was run on
commit 5155e4e (signoff sim, 8 samples side by side with three other step
runs on 8 cores, about 100 minutes a sample), the first design with the
mended compare path. Four samples gave a figure. Three stopped on the step
bench's check of the strobes, because the phase counter started on another
clock edge than the breakpoint windows of that commit covered, and sample 5
stopped 30.5 ns into the supply ramp (design failures, sections Strobe
windows on one clock edge and Mismatch sample stopped in the supply ramp).
Both are mended in the step circuit since, and the sweep has not been run
again.

.. list-table::
   :header-rows: 1

   * - Sample
     - Cutoff (kHz)
     - Trim code
     - Model's trim code
     - Fit error of the step (LSB)
   * - 2
     - 242.53
     - 18
     - 19
     - 0.51
   * - 6
     - 242.70
     - 18
     - 19
     - 0.51
   * - 7
     - 242.43
     - 18
     - 19
     - 0.48
   * - 8
     - 242.95
     - 18
     - 19
     - 0.66

The four samples give a mean of 242.65 kHz and a sigma of 0.22 kHz, so mean
± 3 sigma is 241.98 to 243.32 kHz, inside 232.8 to 247.2 kHz. Four samples
are too few to stand for the sweep of 8, so the item stays open. Every
sample landed on trim code 18, one below the model's 19, as at typical
without mismatch (242.56 kHz).

The earlier run, on the design before the modes and the compare path were
mended, gave 241.18 to 246.02 kHz at trim codes 18 to 21 over all 8 samples,
with a sigma of 1.51 kHz.

Transistor step at Ci/Cs = 4
----------------------------

``make mode4`` runs the step bench with Ci/Cs = 4 requested, which ennaf_cal
sets at the final reset of its calibration at Ci/Cs = 8, and steps the model
at the transistors' trim code at Ci/Cs = 4. It was run once at typical on
commit 5155e4e (signoff sim, step_mode4 bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Transistors
     - Model at the same code
   * - cutoff at Ci/Cs = 4
     - 432 to 478 kHz
     - 461.06 kHz
     - 457.91 kHz (-0.68%)
   * - trim code
     -
     - 18
     - 19 in its own calibration
   * - attenuation at 2.4 MHz
     -
     - 27.2 dB
     -
