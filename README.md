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
is shown by the whole and step benches, which ramp vdd from 0 V in 200 ns and
start the 100 MHz clock at 300 ns.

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

Every figure below comes from the clean-clone run of `.ci/run` on commit
ee17e38, which ran `signoff run` on both configurations side by side on 8
cores in 4,262 s and 430.0 CPU-minutes. Both configurations gave SIGNOFF PASS,
with every fault caught. ennaf_dac_core is simulated from its extracted layout
(capacitance only) in both configurations, every other block from its
schematic with estimated wire loads, and the model from block runs of the same
netlists at each corner. The circuits and the step and model decks are those
of the earlier CI run of 519965b, and their figures are the same as that run's
read with the current step read. The whole bench, whose holds around its
full-scale steps were cut from 12 to 8 samples since 519965b, gives the figures
of its run alone on 682b18c. The DNL bench has changed
since: its 30 samples are new mismatch draws (the worst was 0.328 LSB in
519965b), and its drive lines no longer pass through kit buffers
(see Verification cost).

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| cutoff after calibration | 228 to 252 kHz | 244.21 kHz | 241.29 kHz | 244.05 kHz | step bench, extracted core |
| trim code after calibration | | 19 | 20 | 20 | step bench, extracted core |
| attenuation at 2.4 MHz | at least 38 dB | 42.61 dB | 43.05 dB | 42.47 dB | step bench, extracted core |
| calibration time | at most 200 sample clocks | 130 | 130 | 130 | step bench with ennaf_cal, extracted core |
| fit error of the step, 72 samples | at most 4 LSB | 0.62 LSB | 1.21 LSB | 0.39 LSB | step bench, extracted core |
| fit error of ramp, steps and sine | at most 4 LSB | 1.21 LSB | | | whole bench, extracted core |
| power with a full-swing sine | at most 300 µW | 91.3 µW | | | whole bench, extracted core |
| DNL untrimmed, 30 mismatch samples | at most 0.75 LSB | 0.350 LSB, worst sample | | | dnl bench, extracted core |
| DNL of the core alone, no mismatch | at most 0.75 LSB | 0.141 LSB | 0.312 LSB | 0.160 LSB | dnl bench, analog configuration, extracted core |
| noise at 10 MHz, Ci/Cs = 4 | at most -152 dBc/Hz | -159.3 dBc/Hz | -160.5 dBc/Hz | -158.2 dBc/Hz | kT/C estimate from block capacitances, noise bench, extracted core |
| model cutoff against transistors, trim code 16 | within 3% | -0.26% | -0.35% | -0.32% | model bench: model 248.68, 247.10 and 250.20 kHz against transistors 249.32, 247.96 and 251.01 kHz |
| model cutoff after calibration (own row) | 228 to 252 kHz | 240.2 kHz | 238.7 kHz | 241.6 kHz | calibration bench, model with ennaf_cal, trim code 21 at each corner |
| SFDR to 12.5 MHz, 30.5 kHz tone (stretch) | at least 60 dBc | 72.8 dBc | 59.1 dBc | 64.9 dBc | sfdr bench, model with MIM mismatch; the largest spur is the second harmonic |
| logic bench failures | 0 | 0 of 1,225 checks | | | logic bench, Icarus |
| unknown outputs after reset | 0 | 0 | | | reset test, Icarus |
| setup and hold slack, slow and fast, 5% derate | at least 0 ns | 8.050 and 0.131 ns | | | flow bench, routed ennaf_cal |
| routing DRC violations | 0 | 0 | | | flow bench |
| bank leakage at 1.0 V (own row) | at most 20 nA | 4.3 nA | 3.9 nA | 11.2 nA | share bench, schematic |
| select-gate oxide, thin devices (own row) | at most 1.65 V | 1.47 V | 1.38 V | 1.55 V | share bench, schematic |
| comparator offset, 30 mismatch samples (own row) | within ±6 mV, mean ± 3 sigma | -5.13 to +5.42 mV | | | comparator bench, schematic |
| peak of bus and bridge node | vrefh + 0.1 V (plan) | 1.026 / 1.029 V | | | whole bench, extracted core |
| DRC, LVS of ennaf_dac_core | zero errors, match | clean; netgen: circuits match uniquely | | | analog configuration, 25,884 µm² |

The DNL figures come from trapezoidal integration, which moved the core's
DNL at slow_cold from 0.277 to 0.305 LSB, and from drive lines driven through
the output resistance of a kit buffer, which moved it to 0.312 LSB. The other
benches keep gear.

The faults are all caught in that run. The drive lines of LSB weights 8 and 16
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
by 1.6 times and a later one may have only 2 cores. `.ci/run` prints its wall
time and the CPU minutes of everything it ran (bash's `times`). The budget is
200 CPU-minutes, at most 30 minutes on 8 cores and no run over 30 minutes,
with each bench's time-out at twice its run. CI does not meet it yet. The
item ci_time stays in `signoff/pending` with the figures of the run above,
after two recorded attempts (doc/failures.rst).

The cost sits in whole-circuit samples. A sample of the step bench's circuit
(1,130 PSP transistors with the bench's drivers) takes about 320 accepted time
points and 1,640 to 1,770 Newton iterations, 90% of its time in device
evaluation. `make profile` times 20 samples of the first calibration trial at
each corner. The figures below come from the profile bench (schematic blocks,
extracted core) with the step circuit of d14ccd2 (references applied with
vdd) and of 2779566, whose whole-circuit decks are those of the current
commit, both with the landed settings (gear
integration, largest step 0.5 ns). The six
runs ran side by side with one more, seven runs sharing the 8 cores, so their
seconds compare with each other but read above a quiet machine's.

| Corner | Time points | Newton iterations | Rejected points | CPU s a sample |
|---|---|---|---|---|
| typical | 323.6 / 323.4 | 1,660 / 1,660 | 69 / 70 | 25.3 / 25.1 |
| slow_cold | 321.4 / 320.7 | 1,771 / 1,774 | 79 / 80 | 26.9 / 26.7 |
| fast_hot | 320.9 / 320.9 | 1,638 / 1,638 | 71 / 71 | 24.9 / 24.9 |

The pairs give before / after. The cost of a sample did not come down.
Trapezoidal integration took 1,317 iterations a sample at typical against
1,660 with gear, and 26% less time, but moved the transistor step at trim
code 16 by up to 0.8 mV and its cutoff by 0.15%, against the 0.1% that a
cheaper setting must keep. A largest step
of 1 or 2 ns changed the iterations by under 3%, and a looser charge
tolerance stopped the transient (doc/failures.rst). The DNL bench alone runs
trapezoidal, which moves its figures by at most 0.03 LSB.

The number of whole-circuit samples came down from about 1,265 to about 1,063.
The step record ends 72 samples after done, where it ended 96 samples after
done, and is continued past its end by the tail of the three-pole recursion
fitted to its second half. The DTFT stays on the measured samples. On the
transistor steps of the model bench at trim code 16, recorded for 96 samples
in separate model bench runs, the new read gives the cutoff 0.027%, 0.032% and
0.040% below the 96-sample read at typical, slow_cold and fast_hot, and the
attenuation 0.08, 0.09 and 0.05 dB lower. On the calibrated steps of the CI
run it reads 0.08%, 0.09% and 0.06% below the 96-sample figures of the
earlier build (244.4, 241.5 and 244.2 kHz, given to 0.1 kHz), whose circuits
and settings are the same. A 48-sample record, or a tail fitted to the whole
record, read 0.07% to 0.3% low and was not kept (doc/failures.rst). The
model's transistor step follows the same read. The whole pattern now has a
ramp of 32 samples, which still crosses every MSB segment, holds of 8 samples
around its three full-scale steps, and the same 80-sample sine.

The same samples of the first calibration trial took 15.5 s each at typical
with ngspice alone on this host on another day (the step deck of CI 519965b,
run by hand), and 15.9 s with six such runs side by side, so the host's speed
on the day, not the load of CI, set the 25 s above.

Of the 323 time points of a sample at typical, about 60 are the 0.5 ns
largest step in the quiet parts of the phases. Each 100 ps edge of the bench
clock is two breakpoints, after each of which ngspice restarts at a tenth of
the step, so every falling clock edge, which the Johnson counter ignores,
takes about 18 points and every rising edge 40 to 56. A clock with the same
edges and no breakpoints, and one with 1 ns falling edges, both stopped the
transient with a time step too small in their first samples, and itl4,
trtol and a smaller largest step left the cost as it was or raised it
(doc/failures.rst).

The second attempt cut the benches that do not hold the whole circuit. The
DNL bench drives its code lines from the bridges through 1.7 kΩ, the output
resistance of the sg13g2_buf_1 that each line had, with that buffer's delays,
into the same rhigh, so its 424 transistors are now 268, and it starts
after a 50 ns supply ramp. Run side by side with the old deck on the same
mismatch draws at typical and in the analog configuration at slow_cold and
fast_hot, its DNL moved by at most 0.007 LSB, for 1.6 to 2.6 times less CPU.
The model's bank run reads all three banks from one s-parameter run a code
and starts each operating point by direct iteration from nodesets, in place
of 288 AC analyses each with gmin stepping, and gives the same 288 values at
every corner in a sixth of the time. The comparator search strobes 10 ns into
each of its runs and stops after its read, and the model's block run takes
the offset alone, with the same offsets. The share bench and the model's
charge run are unchanged, because every cheaper setting tried moved their
select-gate charges by more than 0.01 fC.

The table gives each bench of the CI run of ee17e38: its whole-circuit
samples and the wall minutes of its single-threaded runs, with up to eight
runs sharing the 8 cores (433.6 minutes added up here against the run's
430.0 CPU-minutes). The last column gives the same bench in the CI run of
519965b, on the same host on a slower day, which ran the unchanged step runs
1.37 times slower.

| Bench | Configuration | Runs | Whole-circuit samples | Minutes, all runs | Minutes, longest run | Minutes in 519965b |
|---|---|---|---|---|---|---|
| step, calibration and 72 samples | ennaf | 3 corners | 3 × 216 | 193.9 | 67.0 (slow_cold) | 265.8 |
| whole, ramp, steps and sine | ennaf | typical | 151 | 49.8 | 49.8 | 71.2 (163 samples) |
| model, block runs and the transistor step | ennaf | 3 corners | 3 × 88 | 79.6 | 27.9 (slow_cold) | 113.9 |
| dnl, core with its drive lines and the select gates | ennaf | 30 samples | | 40.6 | 1.6 | 127.9 |
| calibration, block runs and the model | ennaf | 3 corners | | 6.8 | 2.4 | 15.9 |
| sfdr, block runs and 8,704 model samples | ennaf | 3 corners | | 5.7 | 2.0 | 14.3 |
| noise, block capacitances | ennaf | 3 corners | | 1.0 | 0.4 | 1.1 |
| share | ennaf | 3 corners | | 20.7 | 7.2 | 28.3 |
| comparator offset | ennaf | 30 samples | | 13.2 | 0.5 | 20.3 |
| logic bench and reset test, flow | ennaf | once each | | 2.4 | 2.3 | 3.4 |
| faults of ennaf | ennaf | 3 | | 6.0 | 2.2 | 16.4 |
| dnl on the extracted core | ennaf_dac_core | 3 corners | | 7.2 | 2.8 | 24.7 |
| the two faults of the core | ennaf_dac_core | 2 | | 6.7 | 2.7 | 21.2 |

The longest path of CI is the calibration floor of the slow_cold step run,
67.0 minutes, and the faults of ennaf follow (228 s). The whole bench now
starts once the 30 DNL samples, now 1.6 minutes each at the most, have
their cores. Each whole-circuit bench's time-out is at least twice its run in
the slower CI run (step 190, whole 145 and model 80 minutes).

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
| `make parasitics` | extracts the core and prints the wiring part of CpL and Cc |
| `make doc/layout.png` | draws the layout picture |
| `make model` | the real-number model alone at typical with a recorded block run, in under a second |
| `make flow` | ennaf_cal through the OpenROAD flow, timed slow and fast |
| `make plots` | the datasheet's plots from a CI build folder and an sfdr record |
| `make crossed` | the block benches at the crossed corners, outside CI |
| `make cutoff-mismatch` | the step bench at typical over 8 mismatch samples, outside CI |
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
| tests/ | tests of the measurements and of ennaf_cal; cases in tests/cases, planted faults in tests/faults |
| layout/ | the layout script of ennaf_dac_core, its extraction figures and its picture |
| signoff/ | the two sign-off configurations, the locked limits (also those of the banks and the sharing network, not drawn yet) and the open items |
| sweeps/ | configurations of the crossed corners, the mismatch sweep and the profile, outside CI |
| doc/ | the datasheet and its plots with their script, the design review table, the design failures, the sweeps and the layout picture |
