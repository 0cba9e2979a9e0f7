# Ennaf

Ennaf is a charge-domain transmit DAC with built-in reconstruction filtering for
the baseband of a narrowband IoT transmitter on IHP SG13G2. A 10-bit bridge
capacitor DAC of about 1 pF takes the code in the first of four 10 ns phases of
each 25 MS/s sample. Its charge is then shared in turn with three integrating
capacitors Ci, so each share is a pole a = Ci/(Ci + Cs) and the third capacitor
carries the code through a 25 MHz hold and three equal real poles. At
Ci/Cs = 8 the cutoff is 240 kHz, held within 5% over corners by an on-chip
calibration that trims every Ci against the parasitics on the DAC side.

The technique follows the passive switched-capacitor DAC of K. Vasilakopoulos
and A. Liscidini, "A Reconfigurable Passive Switched-Capacitor TX RF Front End
With -57 dB ACLR2", IEEE Solid-State Circuits Letters, 2020 (Sections II and
III).

Ennaf has no feedback amplifier and no self-biased block, so it has no loop
stability or bias start-up to show. The phase generator is a Johnson counter
without reset whose four states are all legal. Its start-up from a supply ramp
is shown by the whole and step benches, which ramp vdd from 0 V in 50 ns and
start the 100 MHz clock at 75 ns.

## Block diagram

```
 clk --> ennaf_phases --phi1e, phi1--> ennaf_dac_logic --dmb, dlb--> ennaf_dac_core --bus--+
           |  |   sample               ^ msb[30:0] lsb[4:0]         31 + 31 units, bridge  |
           |  +--phi2..phi4--+         | cal calhigh                precharge to vrefh     |
           |                 v                                                              |
           |           ennaf_share <------------------------------------------------------+
           |           ci1    ci2    ci3 = out --> mixer input, 0.3 pF
           |            |      |      |
           |      ennaf_cibank x3     +--> ennaf_comparator <-- vmid
           |      ratio8 ratio16 trim[4:0]       | decision
           v                                     v
        sample -------------------------> ennaf_cal (SystemVerilog)
                rst_n start ratio8_req ratio16_req --> trim cal calhigh cireset compare done range ratio8 ratio16
```

## Results

The step, calibration, sfdr, share, noise and whole figures of the new design
come from the clean-clone run of `.ci/run` on commit 205bae7, which ran
`signoff run` on both configurations side by side on 8 cores in 4,441 s and
383.1 CPU-minutes. The core's configuration gave SIGNOFF PASS and the
models configuration SIGNOFF OPEN, open only on the row centred_cutoff at
typical (242.56 kHz against at most 242.4 kHz), which stands in
`signoff/pending`. All five faults were caught, and make test gave 406
passed, 0 failed. The table below still holds the figures of f4f0dcd where
it was not rewritten; that CI run's summary (`build/signoff/ennaf/spec/table.md`)
is the full record of 205bae7: step cutoff 242.56, 240.84 and 242.32 kHz at
typical, slow_cold and fast_hot with trim codes 18, 18 and 19 against the
model's 19, 19 and 19, model error -0.28%, -0.04% and -0.35%, SFDR 76.2,
69.2 and 69.6 dBc, select-gate charge span at most 2.62 fC, reset step at
most -0.09 mV, modes 453.6 to 456.2 kHz and 119.2 to 121.4 kHz, power
89.5 µW and whole-bench error 1.16 LSB.

Since the CI run of 2ca8372 the banks, the sharing network and the comparator
have changed, and the model and the step bench with them (design failures,
section Calibrated modes and compare path):

- The segments and trim arrays of the banks are sized on the bank block run
  for Ci4/Ci8 = 0.50 and Ci16/Ci8 = 2.06 at every trim code, so the code of
  the calibration at Ci/Cs = 8 also centres Ci/Cs = 4 and 16. ci3's always-on
  segment now matches ci1 and ci2 with the mixer and comparator load.
- The select gates are smaller, so their net charge changes by at most
  2.6 fC over 0.2 to 1.0 V, and a dummy on each Ci takes back the channel
  charge of the reset switch.
- The comparator's vmid hold is 8.9 pF behind 10 kΩ, so its two inputs keep
  the same strobe kick.
- The model reads q(v) at five levels with bus and Ci set through ideal
  switches, and takes the DAC's full-scale error from a block run. The
  calibration bench steps the model at Ci/Cs = 4 and 16 at its calibrated
  code.
- The step circuit holds the time step to 0.21 ns around every clock edge on
  which a calibration strobe can fall, and the step bench fails a strobe
  taken with a larger step. A 0.5 ns step there had flipped decisions up to
  6 mV from vmid.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| cutoff after calibration | 228 to 252 kHz | 244.21 kHz | 241.29 kHz | 244.05 kHz | step bench, extracted core |
| trim code after calibration | | 19 | 20 | 20 | step bench, extracted core |
| attenuation at 2.4 MHz | at least 38 dB | 42.61 dB | 43.05 dB | 42.47 dB | step bench, extracted core |
| calibration time | at most 200 sample clocks | 130 | 130 | 130 | step bench with ennaf_cal, extracted core |
| fit error of the step, 72 samples | at most 4 LSB | 0.62 LSB | 1.21 LSB | 0.38 LSB | step bench, extracted core |
| fit error of ramp, steps and sine | at most 4 LSB | 1.22 LSB | | | whole bench, extracted core |
| power with a full-swing sine | at most 300 µW | 91.3 µW | | | whole bench, extracted core |
| DNL untrimmed, 30 mismatch samples | at most 0.75 LSB | 0.350 LSB, worst sample | | | dnl bench, extracted core |
| DNL of the core alone, no mismatch | at most 0.75 LSB | 0.141 LSB | 0.313 LSB | 0.159 LSB | dnl bench, analog configuration, extracted core, signoff run of b7cd899 |
| noise at 10 MHz, Ci/Cs = 4 | at most -152 dBc/Hz | -159.3 dBc/Hz | -160.5 dBc/Hz | -158.2 dBc/Hz | kT/C estimate from block capacitances, noise bench, extracted core |
| model cutoff against transistors, at the transistors' trim code | -3% to +3% | -0.26% (243.57 against 244.21 kHz) | -0.39% (240.35 against 241.29 kHz) | -0.31% (243.29 against 244.05 kHz) | step bench: model from the block runs of the corner against the calibrated transistor step, extracted core |
| trim codes of model and transistors, each calibrated (own row) | at most 3 codes apart | 21 against 19 | 21 against 20 | 21 against 20 | step bench, model and transistors each with ennaf_cal |
| model cutoff after calibration (own row) | 228 to 252 kHz | 240.2 kHz | 238.7 kHz | 241.6 kHz | calibration bench, model with ennaf_cal, trim code 21 at each corner |
| SFDR to 12.5 MHz, 30.5 kHz tone (stretch) | at least 60 dBc | 72.8 dBc | 59.1 dBc | 64.9 dBc | sfdr bench, model with MIM mismatch; the largest spur is the second harmonic |
| logic bench failures | 0 | 0 of 1,225 checks | | | logic bench, Icarus |
| unknown outputs after reset | 0 | 0 | | | reset test, Icarus |
| setup and hold slack, slow and fast, 5% derate | at least 0 ns | 8.050 and 0.131 ns | | | flow bench, routed ennaf_cal |
| routing DRC violations | 0 | 0 | | | flow bench |
| bank leakage at 1.0 V (own row) | at most 20 nA | 4.3 nA | 3.9 nA | 11.2 nA | share bench, schematic |
| select-gate oxide, thin devices (own row) | at most 1.65 V | 1.47 V | 1.38 V | 1.55 V | share bench, schematic |
| comparator offset, 30 mismatch samples (own row) | within ±6 mV, mean ± 3 sigma | -5.13 to +5.42 mV | | | comparator bench, schematic |
| peak of bus and bridge node | vrefh + 0.1 V (plan) | 1.027 / 1.029 V | | | whole bench, extracted core |
| DRC, LVS of ennaf_dac_core | zero errors, match | clean in the kit's deck and in the wide-line spacing check; netgen: circuits match uniquely | | | analog configuration and `make wide-space`, drawn layout, 25,884 µm² |

The model is compared with the transistors in the step bench of each corner.
Both steps are read by the same measurement at the same trim code, and the
model's cutoff is given less the transistors' in percent of theirs. The model
is also calibrated by ennaf_cal in that run, and its trim code must land
within 3 codes of the transistors'. That row sees the model's compare path,
which the cutoff row cannot: a model that strobes one share early lands about
6.5 codes away while its filter still agrees with the transistors'.

The transistors' compare path was followed strobe by strobe against the
model at typical. Out started 2.4 mV below vrefl after each reset and settled
1.5 mV below the model at full scale, and the comparator decided low with out
2.1 mV above vmid. The four causes are mended: the reset switches' channel
charge, the DAC's full-scale error (-1.8 mV at typical) that the model
lacked, the comparator hold on the vmid source, and the bench's time step at
the strobe. The model now calibrates to trim code 19 at every corner, and the
transistors land one code below it. Their cutoff is therefore still about
1% above the model's, just outside the centred window of 237.6 to
242.4 kHz at typical, which stays open (centred_cutoff in
`signoff/pending`). The correction of ennaf_cal stays at two trim steps,
because moving it would hide that last code.

After one calibration at Ci/Cs = 8 the transistor step at Ci/Cs = 4 reads
461.06 kHz at typical against 457.91 kHz for the model at the same code
(`make mode4`, commit 5155e4e, inside 432 to 478 kHz). The model gives
Ci/Cs = 16 at 119.2 to 121.4 kHz over the corners, inside 114 to 126 kHz.

The whole bench runs at typical alone, at Ci/Cs = 8 and trim code 16 without
calibration, with a ramp of 32 samples that crosses every MSB segment, three
full-scale steps with holds of 8 samples, and an 80-sample sine. Its holds let
out move by at most about 40 mV at each full-scale code step (5% of the step),
and its 312 kHz sine spans 0.42 to 0.89 V, so the settled full-scale response
at typical comes from the step bench.

The DNL figures come from trapezoidal integration, which moved the core's
DNL at slow_cold from 0.277 to 0.305 LSB, and from drive lines driven through
the output resistance of a kit buffer, which moved it to 0.312 LSB
(CI ee17e38). The other benches keep gear.

Each fault is aimed at one row. The drive lines of LSB weights 8 and 16
exchanged in the core's schematic and layout script give 16.0 to 16.2 LSB on
core_dnl, and driver slots drawn 1.4 µm apart fail DRC. The second 4 Cs
segment of every bank drawn 38.4 µm square in place of 48.4 µm takes the
model's calibrated cutoff to 262.3 to 264.9 kHz at trim code 29 with range
raised (calibrated_model_cutoff). The correction of ennaf_cal left without
saturation fails the logic bench, and the range register left out of the
reset fails the reset test. Results of the crossed corners and of the
calibrated cutoff over mismatch, which run outside CI, are in doc/sweeps.rst;
they were not run again here. The datasheet is doc/datasheet.rst.

## Verification cost

CI is budgeted in CPU minutes, because machines of this kind differ in speed
by 1.64 times and a later one may have only 2 cores. `.ci/run` prints its wall
time and the CPU minutes of everything it ran (bash's `times`). The budget of
the project is 200 CPU-minutes, 30 minutes on 8 cores and no run over
30 minutes, which CI does not meet (item ci_time in `signoff/pending`). CI
must end within 70 minutes on 8 cores on the fastest host, so that a host
1.64 times slower ends within 115, and each bench's time-out is at least twice
its time on the slower host (step 215 minutes, whole 145). What was tried and
not kept is in the design failures (section Verification cost).

The clean-clone CI of f4f0dcd took 4,005 s (66.8 minutes) and 357.1
CPU-minutes, and a second one of 06efd04, whose benches are the same, took
3,740 s (62.3 minutes) and 327.0 CPU-minutes on the same host with the same
figures and its slow_cold step run in 58.7 minutes. The last one, of
d41fdbf, took 3,337 s (55.6 minutes) and 272.1 CPU-minutes, which needs at
least 136 minutes on 2 cores. The table gives each
bench of the first run, with the minutes of its
single-threaded runs taken from the file times of their run folders (360.3
minutes added up), with up to eight runs sharing the 8 cores.

| Bench | Runs | Whole-circuit samples | CPU minutes | Longest run (minutes) |
|---|---|---|---|---|
| step, with the model's block runs | 3 corners | 3 × about 206 | 182.5 | 63.5 (slow_cold) |
| whole | typical | about 145 | 43.5 | 43.5 |
| dnl | 30 mismatch samples | none | 56.8 | 2.4 |
| dnl on the extracted core | 3 corners | none | 11.2 | 4.7 |
| share | 3 corners | none | 25.5 | 9.0 |
| comparator | 30 mismatch samples | none | 12.6 | 0.5 |
| calibration | 3 corners | none | 5.5 | 1.9 |
| sfdr | 3 corners | none | 7.6 | 2.7 |
| noise | 3 corners | none | 1.4 | 0.5 |
| logic and flow | once each | none | 3.1 | 3.0 |
| faults of ennaf | 3 | none | 3.2 | 3.0 |
| faults of the core | 2 | none | 7.5 | 6.7 |

Most of the CPU time sits in the whole-circuit samples of the step and whole
benches, about 760 in all, which take 226 of the 357 minutes. A sample of the
step circuit (about 1,080 PSP transistors, with no transistor in the bench's
drivers) took 17 to 18.5 s here with up to eight runs side by side. The step
run at slow_cold is the longest path of CI, 63.5 minutes, and the model
fault's calibration runs follow it (3.0 minutes). Its 130 samples of
calibration must end before any step sample is recorded, so the run cannot be
shortened without dropping the transistor calibration at that corner. No
integration method or tolerance cheaper than the landed ones (gear, reltol
1e-3, largest step 0.5 ns) kept the step's accuracy, so the 30-minute aim and
the 200 CPU-minutes stay out of reach. A machine with 2 cores cannot run this
CI within 120 minutes, since 327 to 357 CPU-minutes need at least 164 to 179
minutes there.

## Layout

![ennaf_dac_core](doc/layout.png)

`layout/ennaf_dac_core.py` draws the core in KLayout from the kit's SG13_dev
PCells, placed one at a time. The 64 unit places form an 8 × 8 array of
4.4 µm MIM units at a 6 µm pitch inside a ring of dummies. The middle four rows
hold the 31 LSB units, and the outer four rows the 31 MSB units and a dummy,
each MSB unit point-symmetric to the one before it, so every pair of
thermometer units shares its centroid. The bridge capacitor sits just below the
LSB rows, outside the array, and its place among them is left empty, because a
bus or bridge plate inside the array coupled 5 to 7 fF to the plates beside it.
The MSB dummy is a grounded Metal5 plate with no capacitor. One TopMetal1
sheet joins the top plates of each bus half and one those of the bridge. The
unit drivers sit in a row below the array, with the LSB drivers as parallel
copies of the MSB driver, and the bridge precharge switch sits in the gap to
the right of the array.

The kit's KLayout deck checks the wide-line spacing rules (M1.e, Mn.e and
their 10 µm forms) as a separation between a metal and its own wide part,
which reports nothing between two pieces of one layer, such as two plates
0.21 µm apart. `make wide-space` (`layout/wide_space.py`) reads those rules
flat, with the values of the kit's rule file, and CI runs it once the layout
is built. The grounded Metal5 shields above and below the two bus rows keep
0.24 µm from the unit plates for M5.e.

`make parasitics` prints the wiring of the bridge node from the extraction:
CpL of 12.6 fF (0.42 Cu) against the plan's 0.2 Cu, and Cc of 0.44 fF, most of
it the bridge capacitor's own fringe. Cb (4.4 × 4.42 µm) is sized on the
extracted core for a mean DNL of zero over the 31 MSB transitions at typical,
and the mean is -0.12 LSB at slow_cold and +0.01 LSB at fast_hot.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| vrefh, vrefl | input | 1.0 V and 0.2 V references, each decoupled on chip by 10 pF |
| vmid | input | 0.6 V comparator threshold |
| clk | input | 100 MHz clock |
| msb0 to msb30 | input | thermometer code of the five MSBs, used in phase 1 |
| lsb0 to lsb4 | input | binary LSBs, used in phase 1 |
| ratio8, ratio16 | input | Ci/Cs of 4 (neither), 8 or 16, from ennaf_cal |
| trim0 to trim4 | input | common Ci trim, from ennaf_cal |
| cal, calhigh | input | cal replaces every code bit with calhigh |
| cireset | input | holds every Ci at vrefl, taken on the rising edge of phi1e |
| compare | input | strobes the comparator in the next phase 1 |
| sample | output | 25 MHz sample clock, rising at the start of phase 3 |
| decision | output | latched comparator result, high when out is above vmid |
| out | output | filtered output, the node of the third Ci |

Code lines and the outputs of ennaf_cal change on the rising edge of sample
and are used in the following phase 1.

ennaf_cal (rtl/ennaf_cal.sv) runs on sample. In reset it holds cireset high,
cal and compare low, trim at 16 and Ci/Cs at 8. A calibration starts on the
release of rst_n or on start. For each trim bit from the MSB down it raises
cireset with a code of 0, sets the bit one sample later, releases cireset with
full scale one sample after that, and strobes the comparator after the 22nd
share into ci3. A decision above vmid keeps the bit. The result is lowered by
two steps, saturating at 0 with range raised, and applied in a final reset
together with the requested ratio. Calibration always runs at Ci/Cs = 8. A
later change of ratio8_req or ratio16_req raises cireset, moves the ratio one
sample later and keeps the trim. A start during a ratio change is held, and the
calibration begins one sample after the change releases cireset.

| ennaf_cal port | Direction | Description |
|---|---|---|
| sample | input | clock, 25 MHz |
| rst_n | input | asynchronous reset, active low, released on a sample edge |
| start | input | starts a calibration, held during a ratio change |
| decision | input | comparator result |
| ratio8_req, ratio16_req | input | requested Ci/Cs |
| trim[4:0] | output | trim code, 16 in reset |
| cal, calhigh, cireset, compare | output | DAC override, Ci reset and comparator strobe |
| done | output | high once the trim is final |
| range | output | the correction saturated at 0 or the search ended at 31 |
| ratio8, ratio16 | output | Ci/Cs applied to the banks |

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command of
the workplace), ngspice 45 with Icarus Verilog's `ivlng` co-simulation library,
Icarus Verilog 13, KLayout 0.30 with the kit's SG13_dev PCells, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib
(math::fourier, math::linearalgebra and math::optimize) and GNU make, with the
IHP SG13G2 kit under `$PDK_ROOT`. The plot tests and the datasheet's plots need gnuplot, which `.ci/run` and `make plots` install. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failure is on the list of open items in
`signoff/pending`.

The whole circuit at typical, with its figures:

    make whole

The tests, as CI runs them:

    make test

`make signoff` runs the sign-off of both configurations, every row at every
corner, and `.ci/run` does all of it from a clean clone, with the two
configurations side by side.

| Target | What it does |
|---|---|
| `make layout` | draws ennaf_dac_core into build/layout/ennaf_dac_core.gds |
| `make wide-space` | checks the wide-line metal spacing of the drawn core, which the kit's deck does not see |
| `make parasitics` | extracts the core and prints the wiring part of CpL and Cc |
| `make doc/layout.png` | draws the layout picture |
| `make model` | the real-number model alone at typical with a recorded block run, in under a second |
| `make flow` | ennaf_cal through the OpenROAD flow, timed slow and fast |
| `make plots` | the datasheet's plots from the build folders of the step and dnl runs and an sfdr record |
| `make crossed` | the block benches at the crossed corners, outside CI |
| `make cutoff-mismatch` | the step bench at typical over 8 mismatch samples, outside CI |
| `make mode4` | the transistor step at Ci/Cs = 4 after the calibration at 8, typical, outside CI |
| `make profile` | the cost of one whole-circuit sample at each corner (profile bench), outside CI |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; ennaf.spice is the top level |
| rtl/ | ennaf_cal and its d_cosim wrapper |
| model/ | the real-number model, its bench top, its Tcl driver and a recorded typical parameter set |
| flow/ | the OpenROAD flow configuration, constraints and script of ennaf_cal |
| benches/ | ngspice decks with the sources and the step circuit that several decks include, the block runs of the model, the logic bench and reset test, and the Icarus code source that the benches clock with sample |
| meas/ | Tcl measurements that run after the decks |
| tests/ | tests of the measurements, of the wide-line spacing check and of ennaf_cal; cases in tests/cases, planted faults in tests/faults |
| layout/ | the layout script of ennaf_dac_core, its wide-line spacing check, its extraction figures and its picture |
| signoff/ | the two sign-off configurations, the locked limits (also those of the banks and the sharing network, not drawn yet) and the open items |
| sweeps/ | configurations of the crossed corners, the mismatch sweep, the step at Ci/Cs = 4 and the profile, outside CI |
| doc/ | the datasheet and its plots with their script, the design review table, the design failures, the sweeps and the layout picture |
