* whole circuit with ennaf_cal, as the step and profile benches run it
.include $ROOT/cells/ennaf.spice
.include $ROOT/benches/sources.inc

* code held at full scale through the buffer's output resistance: the step is the release of
* the final reset
rcode vdd_drive code_high 1.7k

* calibration logic in Icarus
* released 85 ns after the first clock edge, between two edges of sample
vrst rst_source 0 pwl(0 0 {clock_start + 85n} 0 {clock_start + 85.1n} {vdd})
vstart start_source 0 0
acal_in [sample rst_source start_source decision ratio8_source ratio16_source]
+ [sample_d rst_d start_d decision_d ratio8_req_d ratio16_req_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acal [sample_d rst_d start_d decision_d ratio8_req_d ratio16_req_d]
+ [trim0_l trim1_l trim2_l trim3_l trim4_l cal_l calhigh_l cireset_l compare_l done_l range_l ratio8_l ratio16_l] null cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ennaf_cal_cosim.vvp"] delay=1n

* logic lines
adelay_trim0 trim0_l trim0_b line_delay
adelay_trim1 trim1_l trim1_b line_delay
adelay_trim2 trim2_l trim2_b line_delay
adelay_trim3 trim3_l trim3_b line_delay
adelay_trim4 trim4_l trim4_b line_delay
adelay_cal cal_l cal_b line_delay
adelay_calhigh calhigh_l calhigh_b line_delay
adelay_cireset cireset_l cireset_b line_delay
adelay_compare compare_l compare_b line_delay
adelay_ratio8 ratio8_l ratio8_b line_delay
adelay_ratio16 ratio16_l ratio16_b line_delay
acal_out [trim0_b trim1_b trim2_b trim3_b trim4_b cal_b calhigh_b cireset_b compare_b done_l ratio8_b ratio16_b]
+ [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d calhigh_d cireset_d compare_d done_d ratio8_d ratio16_d] line_edge
rline_trim0 trim0_d trim0 1.7k
rline_trim1 trim1_d trim1 1.7k
rline_trim2 trim2_d trim2 1.7k
rline_trim3 trim3_d trim3 1.7k
rline_trim4 trim4_d trim4 1.7k
rline_cal cal_d cal 1.7k
rline_calhigh calhigh_d calhigh 1.7k
rline_cireset cireset_d cireset 1.7k
rline_compare compare_d compare 1.7k
rline_ratio8 ratio8_d ratio8 1.7k
rline_ratio16 ratio16_d ratio16 1.7k

* comparator strobes
* The latch regenerates within 5 ns of each strobe, and a time step of 0.5 ns there flipped
* decisions taken up to 6 mV from vmid. The phase counter starts in any of its four states, so the
* fall of sample that ends a calibration trial lands on one of four clock edges. Breakpoints every
* 0.4 ns from 0.5 ns ahead of each of them, repeated every microsecond, keep the step at 0.2 ns or
* less there, and the step bench fails a strobe taken with a larger step.
vstrobe_steps strobe_steps 0 pwl(0n 0 0.4n 0 0.8n 0 1.2n 0 1.6n 0 2n 0 2.4n 0 2.8n 0 3.2n 0
+ 3.6n 0 4n 0 4.4n 0 4.8n 0 5.2n 0 5.6n 0 6n 0 6.4n 0 10n 0
+ 10.4n 0 10.8n 0 11.2n 0 11.6n 0 12n 0 12.4n 0 12.8n 0 13.2n 0 13.6n 0
+ 14n 0 14.4n 0 14.8n 0 15.2n 0 15.6n 0 16n 0 16.4n 0 20n 0 20.4n 0
+ 20.8n 0 21.2n 0 21.6n 0 22n 0 22.4n 0 22.8n 0 23.2n 0 23.6n 0 24n 0
+ 24.4n 0 24.8n 0 25.2n 0 25.6n 0 26n 0 26.4n 0 30n 0 30.4n 0 30.8n 0
+ 31.2n 0 31.6n 0 32n 0 32.4n 0 32.8n 0 33.2n 0 33.6n 0 34n 0 34.4n 0
+ 34.8n 0 35.2n 0 35.6n 0 36n 0 36.4n 0
+ 1000n 0) r=0 td={clock_start + 1149.9n}
rstrobe_steps strobe_steps 0 1meg

* device
xdut vdd 0 vrefh vrefl vmid clk code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 cal calhigh
+ cireset compare sample decision out ennaf
* mixer input
xload out 0 cap_cmim w=14.1u l=14.1u

.option method=gear klu
* keeps the analog step control that ngspice otherwise tightens for the bridges
.option xtrtol=7
* 1 pA per volt from every node to ground, far below any leakage that moves a figure. Mismatch
* sample 5 of the cutoff sweep stopped 30 ns into the supply ramp with its time step collapsed, and
* runs through the ramp with it.
.option rshunt=1e12
