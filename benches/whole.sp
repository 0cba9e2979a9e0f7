Ennaf whole bench: ramp, full-scale steps and sine at trim code 16
.include $ROOT/cells/ennaf.spice
.include $ROOT/benches/sources.inc
* lengths as in the code pattern of benches/ennaf_codes.sv
.param reset_samples=4 ramp_samples=32 hold_samples=8 sine_samples=80
.param sine_start={clock_start + 40n * (reset_samples + ramp_samples + 3 * hold_samples) + 40n}
.param sine_end={sine_start + 40n * sine_samples}
.param stop_time={sine_end + 100n}

* code lines and reset from the baseband pattern, clocked by sample
acode_in [sample] [sample_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acode [sample_d] [msb0_l msb1_l msb2_l msb3_l msb4_l msb5_l msb6_l msb7_l msb8_l msb9_l msb10_l msb11_l msb12_l msb13_l msb14_l msb15_l msb16_l msb17_l msb18_l msb19_l msb20_l msb21_l msb22_l msb23_l msb24_l msb25_l msb26_l msb27_l msb28_l msb29_l msb30_l lsb0_l lsb1_l lsb2_l lsb3_l lsb4_l cireset_l] null pattern
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/codes_whole.vvp"] delay=1n

* code lines
adelay_msb0 msb0_l msb0_b line_delay
adelay_msb1 msb1_l msb1_b line_delay
adelay_msb2 msb2_l msb2_b line_delay
adelay_msb3 msb3_l msb3_b line_delay
adelay_msb4 msb4_l msb4_b line_delay
adelay_msb5 msb5_l msb5_b line_delay
adelay_msb6 msb6_l msb6_b line_delay
adelay_msb7 msb7_l msb7_b line_delay
adelay_msb8 msb8_l msb8_b line_delay
adelay_msb9 msb9_l msb9_b line_delay
adelay_msb10 msb10_l msb10_b line_delay
adelay_msb11 msb11_l msb11_b line_delay
adelay_msb12 msb12_l msb12_b line_delay
adelay_msb13 msb13_l msb13_b line_delay
adelay_msb14 msb14_l msb14_b line_delay
adelay_msb15 msb15_l msb15_b line_delay
adelay_msb16 msb16_l msb16_b line_delay
adelay_msb17 msb17_l msb17_b line_delay
adelay_msb18 msb18_l msb18_b line_delay
adelay_msb19 msb19_l msb19_b line_delay
adelay_msb20 msb20_l msb20_b line_delay
adelay_msb21 msb21_l msb21_b line_delay
adelay_msb22 msb22_l msb22_b line_delay
adelay_msb23 msb23_l msb23_b line_delay
adelay_msb24 msb24_l msb24_b line_delay
adelay_msb25 msb25_l msb25_b line_delay
adelay_msb26 msb26_l msb26_b line_delay
adelay_msb27 msb27_l msb27_b line_delay
adelay_msb28 msb28_l msb28_b line_delay
adelay_msb29 msb29_l msb29_b line_delay
adelay_msb30 msb30_l msb30_b line_delay
adelay_lsb0 lsb0_l lsb0_b line_delay
adelay_lsb1 lsb1_l lsb1_b line_delay
adelay_lsb2 lsb2_l lsb2_b line_delay
adelay_lsb3 lsb3_l lsb3_b line_delay
adelay_lsb4 lsb4_l lsb4_b line_delay
adelay_cireset cireset_l cireset_b line_delay
acode_out [msb0_b msb1_b msb2_b msb3_b msb4_b msb5_b msb6_b msb7_b msb8_b msb9_b msb10_b msb11_b msb12_b msb13_b msb14_b msb15_b msb16_b msb17_b msb18_b msb19_b msb20_b msb21_b msb22_b msb23_b msb24_b msb25_b msb26_b msb27_b msb28_b msb29_b msb30_b lsb0_b lsb1_b lsb2_b lsb3_b lsb4_b cireset_b]
+ [msb0_d msb1_d msb2_d msb3_d msb4_d msb5_d msb6_d msb7_d msb8_d msb9_d msb10_d msb11_d msb12_d msb13_d msb14_d msb15_d msb16_d msb17_d msb18_d msb19_d msb20_d msb21_d msb22_d msb23_d msb24_d msb25_d msb26_d msb27_d msb28_d msb29_d msb30_d lsb0_d lsb1_d lsb2_d lsb3_d lsb4_d cireset_d] line_edge
rline_msb0 msb0_d msb0 1.7k
rline_msb1 msb1_d msb1 1.7k
rline_msb2 msb2_d msb2 1.7k
rline_msb3 msb3_d msb3 1.7k
rline_msb4 msb4_d msb4 1.7k
rline_msb5 msb5_d msb5 1.7k
rline_msb6 msb6_d msb6 1.7k
rline_msb7 msb7_d msb7 1.7k
rline_msb8 msb8_d msb8 1.7k
rline_msb9 msb9_d msb9 1.7k
rline_msb10 msb10_d msb10 1.7k
rline_msb11 msb11_d msb11 1.7k
rline_msb12 msb12_d msb12 1.7k
rline_msb13 msb13_d msb13 1.7k
rline_msb14 msb14_d msb14 1.7k
rline_msb15 msb15_d msb15 1.7k
rline_msb16 msb16_d msb16 1.7k
rline_msb17 msb17_d msb17 1.7k
rline_msb18 msb18_d msb18 1.7k
rline_msb19 msb19_d msb19 1.7k
rline_msb20 msb20_d msb20 1.7k
rline_msb21 msb21_d msb21 1.7k
rline_msb22 msb22_d msb22 1.7k
rline_msb23 msb23_d msb23 1.7k
rline_msb24 msb24_d msb24 1.7k
rline_msb25 msb25_d msb25 1.7k
rline_msb26 msb26_d msb26 1.7k
rline_msb27 msb27_d msb27 1.7k
rline_msb28 msb28_d msb28 1.7k
rline_msb29 msb29_d msb29 1.7k
rline_msb30 msb30_d msb30 1.7k
rline_lsb0 lsb0_d lsb0 1.7k
rline_lsb1 lsb1_d lsb1 1.7k
rline_lsb2 lsb2_d lsb2 1.7k
rline_lsb3 lsb3_d lsb3 1.7k
rline_lsb4 lsb4_d lsb4 1.7k
rline_cireset cireset_d cireset 1.7k

* Ci/Cs = 8 at trim code 16, no calibration
rstatic_high vdd_drive static_high 1.7k
rstatic_low static_low 0 1.7k

* device
xdut vdd 0 vrefh vrefl vmid clk msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12
+ msb13 msb14 msb15 msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28
+ msb29 msb30 lsb0 lsb1 lsb2 lsb3 lsb4 static_high static_low static_low static_low static_low static_low static_high static_low static_low
+ cireset static_low sample decision out ennaf
* mixer input
xload out 0 cap_cmim w=14.1u l=14.1u

.meas tran peak_bus_v max v(xdut.bus) from=1u
.meas tran peak_bridge_v max v(xdut.xcore.bridge) from=1u
.meas tran supply_a avg i(vsupply) from={sine_start} to={sine_end}
.meas tran refh_a avg i(vrefh_source) from={sine_start} to={sine_end}
.meas tran refl_a avg i(vrefl_source) from={sine_start} to={sine_end}
* reference charge counted as vdd times each reference's average current
.meas tran power_uw param='vdd * (abs(supply_a) + abs(refh_a) + abs(refl_a)) * 1e6'

.option method=gear klu
* keeps the analog step control that ngspice otherwise tightens for the bridges
.option xtrtol=7
* 1 pA per volt from every node to ground, as in the step circuit. Without it the time step
* collapsed 33 ns into the supply ramp at a node of the phase generator's delay line.
.option rshunt=1e12
.tran 100p {stop_time} 0 0.5n
.save v(sample) v(out) v(xdut.bus) v(xdut.xcore.bridge) i(vsupply) i(vrefh_source) i(vrefl_source)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(sample) v(out)
* without quit, batch mode runs the transient again for the .meas lines
quit
.endc
.end
