Ennaf whole bench: ramp, full-scale steps and sine at trim code 16
.include $ROOT/cells/ennaf.spice
* lengths as in the code pattern of benches/ennaf_codes.sv
.param reset_samples=4 ramp_samples=32 hold_samples=8 sine_samples=80
.param sine_start={300n + 40n * (reset_samples + ramp_samples + 3 * hold_samples) + 40n}
.param sine_end={sine_start + 40n * sine_samples}
.param stop_time={sine_end + 100n}
.include $ROOT/benches/sources.inc

* code lines and reset from the baseband pattern, clocked by sample
acode_in [sample] [sample_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acode [sample_d] [msb0_l msb1_l msb2_l msb3_l msb4_l msb5_l msb6_l msb7_l msb8_l msb9_l msb10_l msb11_l msb12_l msb13_l msb14_l msb15_l msb16_l msb17_l msb18_l msb19_l msb20_l msb21_l msb22_l msb23_l msb24_l msb25_l msb26_l msb27_l msb28_l msb29_l msb30_l lsb0_l lsb1_l lsb2_l lsb3_l lsb4_l cireset_l] null pattern
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/codes_whole.vvp"] delay=1n
acode_out [msb0_l msb1_l msb2_l msb3_l msb4_l msb5_l msb6_l msb7_l msb8_l msb9_l msb10_l msb11_l msb12_l msb13_l msb14_l msb15_l msb16_l msb17_l msb18_l msb19_l msb20_l msb21_l msb22_l msb23_l msb24_l msb25_l msb26_l msb27_l msb28_l msb29_l msb30_l lsb0_l lsb1_l lsb2_l lsb3_l lsb4_l cireset_l]
+ [msb0_d msb1_d msb2_d msb3_d msb4_d msb5_d msb6_d msb7_d msb8_d msb9_d msb10_d msb11_d msb12_d msb13_d msb14_d msb15_d msb16_d msb17_d msb18_d msb19_d msb20_d msb21_d msb22_d msb23_d msb24_d msb25_d msb26_d msb27_d msb28_d msb29_d msb30_d lsb0_d lsb1_d lsb2_d lsb3_d lsb4_d cireset_d] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xline_msb0 msb0 msb0_d vdd_drive 0 sg13g2_buf_1
xline_msb1 msb1 msb1_d vdd_drive 0 sg13g2_buf_1
xline_msb2 msb2 msb2_d vdd_drive 0 sg13g2_buf_1
xline_msb3 msb3 msb3_d vdd_drive 0 sg13g2_buf_1
xline_msb4 msb4 msb4_d vdd_drive 0 sg13g2_buf_1
xline_msb5 msb5 msb5_d vdd_drive 0 sg13g2_buf_1
xline_msb6 msb6 msb6_d vdd_drive 0 sg13g2_buf_1
xline_msb7 msb7 msb7_d vdd_drive 0 sg13g2_buf_1
xline_msb8 msb8 msb8_d vdd_drive 0 sg13g2_buf_1
xline_msb9 msb9 msb9_d vdd_drive 0 sg13g2_buf_1
xline_msb10 msb10 msb10_d vdd_drive 0 sg13g2_buf_1
xline_msb11 msb11 msb11_d vdd_drive 0 sg13g2_buf_1
xline_msb12 msb12 msb12_d vdd_drive 0 sg13g2_buf_1
xline_msb13 msb13 msb13_d vdd_drive 0 sg13g2_buf_1
xline_msb14 msb14 msb14_d vdd_drive 0 sg13g2_buf_1
xline_msb15 msb15 msb15_d vdd_drive 0 sg13g2_buf_1
xline_msb16 msb16 msb16_d vdd_drive 0 sg13g2_buf_1
xline_msb17 msb17 msb17_d vdd_drive 0 sg13g2_buf_1
xline_msb18 msb18 msb18_d vdd_drive 0 sg13g2_buf_1
xline_msb19 msb19 msb19_d vdd_drive 0 sg13g2_buf_1
xline_msb20 msb20 msb20_d vdd_drive 0 sg13g2_buf_1
xline_msb21 msb21 msb21_d vdd_drive 0 sg13g2_buf_1
xline_msb22 msb22 msb22_d vdd_drive 0 sg13g2_buf_1
xline_msb23 msb23 msb23_d vdd_drive 0 sg13g2_buf_1
xline_msb24 msb24 msb24_d vdd_drive 0 sg13g2_buf_1
xline_msb25 msb25 msb25_d vdd_drive 0 sg13g2_buf_1
xline_msb26 msb26 msb26_d vdd_drive 0 sg13g2_buf_1
xline_msb27 msb27 msb27_d vdd_drive 0 sg13g2_buf_1
xline_msb28 msb28 msb28_d vdd_drive 0 sg13g2_buf_1
xline_msb29 msb29 msb29_d vdd_drive 0 sg13g2_buf_1
xline_msb30 msb30 msb30_d vdd_drive 0 sg13g2_buf_1
xline_lsb0 lsb0 lsb0_d vdd_drive 0 sg13g2_buf_1
xline_lsb1 lsb1 lsb1_d vdd_drive 0 sg13g2_buf_1
xline_lsb2 lsb2 lsb2_d vdd_drive 0 sg13g2_buf_1
xline_lsb3 lsb3 lsb3_d vdd_drive 0 sg13g2_buf_1
xline_lsb4 lsb4 lsb4_d vdd_drive 0 sg13g2_buf_1
xline_cireset cireset cireset_d vdd_drive 0 sg13g2_buf_1

* Ci/Cs = 8 at trim code 16, no calibration
xstatic_high static_high vdd_drive vdd_drive 0 sg13g2_buf_1
xstatic_low static_low 0 vdd_drive 0 sg13g2_buf_1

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
