Ennaf DNL bench: DAC core driven like ennaf_dac_logic, select gates as load
.include $ROOT/cells/ennaf_share.spice

* supply ramp, then the references
vsupply supply 0 pwl(0 0 50n {vdd})
rsupply supply vdd 1
vdrive drive_source 0 pwl(0 0 50n {vdd})
rdrive drive_source vdd_drive 1
vrefh_source vrefh_source 0 pwl(0 0 50n 0 62.5n {vrefh})
rrefh vrefh_source vrefh 50
vrefl_source vrefl_source 0 pwl(0 0 50n 0 62.5n {vrefl})
rrefl vrefl_source vrefl 50
xdecouple_high vrefh 0 cap_cmim w=81.6u l=81.6u
xdecouple_low vrefl 0 cap_cmim w=81.6u l=81.6u

* phases
* one conversion every 20 ns: phase 1 with phi1e leading by 0.3 ns at both edges, then the bus holds
* because the select gates stay open
vphi1e phi1e_source 0 pulse(0 {vdd} 100n 100p 100p 9.3n 20n)
vphi1e_b phi1e_b_source 0 pulse({vdd} 0 100n 100p 100p 9.3n 20n)
vphi1 phi1_source 0 pulse(0 {vdd} 100.3n 100p 100p 9.3n 20n)
* sample only clocks the logic, so it goes unbuffered. Its pulse and that of phi1 must stay,
* because their breakpoints damp the ringing of trapezoidal integration: without them the bus
* settles up to 0.2 mV off, and moving the fall of sample by 2 ns moved the DNL by 0.05 LSB.
vsample sample 0 pulse(0 {vdd} 112n 100p 100p 9.9n 20n)
xphi1e phi1e phi1e_source vdd_drive 0 sg13g2_buf_1
xphi1e_b phi1e_b phi1e_b_source vdd_drive 0 sg13g2_buf_1

* codes at the segment transitions and bridge carries, one a conversion
acode_in [sample phi1_source] [sample_d phi1_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acode [sample_d] [msb0_l msb1_l msb2_l msb3_l msb4_l msb5_l msb6_l msb7_l msb8_l msb9_l msb10_l
+ msb11_l msb12_l msb13_l msb14_l msb15_l msb16_l msb17_l msb18_l msb19_l msb20_l msb21_l msb22_l
+ msb23_l msb24_l msb25_l msb26_l msb27_l msb28_l msb29_l msb30_l lsb0_l lsb1_l lsb2_l lsb3_l lsb4_l
+ cireset_unused_l] null pattern
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/codes_dnl.vvp"] delay=1n

* drive lines
* A line falls where its bit is 0 while phi1 is high, as the a21oi gates of the logic do.
aphi1_b phi1_d phi1_b_d invert
.model invert d_inverter(rise_delay=10p fall_delay=10p)
* the delays include those of the sg13g2_buf_1 that each line had
.model either d_or(rise_delay=110p fall_delay=85p)
agate_m0 [msb0_l phi1_b_d] line_m0_d either
agate_m1 [msb1_l phi1_b_d] line_m1_d either
agate_m2 [msb2_l phi1_b_d] line_m2_d either
agate_m3 [msb3_l phi1_b_d] line_m3_d either
agate_m4 [msb4_l phi1_b_d] line_m4_d either
agate_m5 [msb5_l phi1_b_d] line_m5_d either
agate_m6 [msb6_l phi1_b_d] line_m6_d either
agate_m7 [msb7_l phi1_b_d] line_m7_d either
agate_m8 [msb8_l phi1_b_d] line_m8_d either
agate_m9 [msb9_l phi1_b_d] line_m9_d either
agate_m10 [msb10_l phi1_b_d] line_m10_d either
agate_m11 [msb11_l phi1_b_d] line_m11_d either
agate_m12 [msb12_l phi1_b_d] line_m12_d either
agate_m13 [msb13_l phi1_b_d] line_m13_d either
agate_m14 [msb14_l phi1_b_d] line_m14_d either
agate_m15 [msb15_l phi1_b_d] line_m15_d either
agate_m16 [msb16_l phi1_b_d] line_m16_d either
agate_m17 [msb17_l phi1_b_d] line_m17_d either
agate_m18 [msb18_l phi1_b_d] line_m18_d either
agate_m19 [msb19_l phi1_b_d] line_m19_d either
agate_m20 [msb20_l phi1_b_d] line_m20_d either
agate_m21 [msb21_l phi1_b_d] line_m21_d either
agate_m22 [msb22_l phi1_b_d] line_m22_d either
agate_m23 [msb23_l phi1_b_d] line_m23_d either
agate_m24 [msb24_l phi1_b_d] line_m24_d either
agate_m25 [msb25_l phi1_b_d] line_m25_d either
agate_m26 [msb26_l phi1_b_d] line_m26_d either
agate_m27 [msb27_l phi1_b_d] line_m27_d either
agate_m28 [msb28_l phi1_b_d] line_m28_d either
agate_m29 [msb29_l phi1_b_d] line_m29_d either
agate_m30 [msb30_l phi1_b_d] line_m30_d either
agate_l0 [lsb0_l phi1_b_d] line_l0_d either
agate_l1 [lsb1_l phi1_b_d] line_l1_d either
agate_l2 [lsb2_l phi1_b_d] line_l2_d either
agate_l3 [lsb3_l phi1_b_d] line_l3_d either
agate_l4 [lsb4_l phi1_b_d] line_l4_d either
aline [line_m0_d line_m1_d line_m2_d line_m3_d line_m4_d line_m5_d line_m6_d line_m7_d line_m8_d
+ line_m9_d line_m10_d line_m11_d line_m12_d line_m13_d line_m14_d line_m15_d line_m16_d line_m17_d
+ line_m18_d line_m19_d line_m20_d line_m21_d line_m22_d line_m23_d line_m24_d line_m25_d line_m26_d
+ line_m27_d line_m28_d line_m29_d line_m30_d line_l0_d line_l1_d line_l2_d line_l3_d line_l4_d]
+ [line_m0_a line_m1_a line_m2_a line_m3_a line_m4_a line_m5_a line_m6_a line_m7_a line_m8_a
+ line_m9_a line_m10_a line_m11_a line_m12_a line_m13_a line_m14_a line_m15_a line_m16_a line_m17_a
+ line_m18_a line_m19_a line_m20_a line_m21_a line_m22_a line_m23_a line_m24_a line_m25_a line_m26_a
+ line_m27_a line_m28_a line_m29_a line_m30_a line_l0_a line_l1_a line_l2_a line_l3_a line_l4_a]
+ to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)

* line drivers
* The long pull-up of the logic gives each drive line edges of about 1 ns, so a series rhigh sized
* for the gate load of its line does the same here. Each bridge drives its rhigh through the
* output resistance of an sg13g2_buf_1 at a rising edge (1.7 kohm at tt, 1.4 to 2.0 kohm over
* the corners, 1.0 kohm falling), which is small against the rhigh.
rout_m0 line_m0_a line_m0_b 1.7k
xslow_m0 line_m0_b dmb0 0 rhigh w=0.5u l=40u
rout_m1 line_m1_a line_m1_b 1.7k
xslow_m1 line_m1_b dmb1 0 rhigh w=0.5u l=40u
rout_m2 line_m2_a line_m2_b 1.7k
xslow_m2 line_m2_b dmb2 0 rhigh w=0.5u l=40u
rout_m3 line_m3_a line_m3_b 1.7k
xslow_m3 line_m3_b dmb3 0 rhigh w=0.5u l=40u
rout_m4 line_m4_a line_m4_b 1.7k
xslow_m4 line_m4_b dmb4 0 rhigh w=0.5u l=40u
rout_m5 line_m5_a line_m5_b 1.7k
xslow_m5 line_m5_b dmb5 0 rhigh w=0.5u l=40u
rout_m6 line_m6_a line_m6_b 1.7k
xslow_m6 line_m6_b dmb6 0 rhigh w=0.5u l=40u
rout_m7 line_m7_a line_m7_b 1.7k
xslow_m7 line_m7_b dmb7 0 rhigh w=0.5u l=40u
rout_m8 line_m8_a line_m8_b 1.7k
xslow_m8 line_m8_b dmb8 0 rhigh w=0.5u l=40u
rout_m9 line_m9_a line_m9_b 1.7k
xslow_m9 line_m9_b dmb9 0 rhigh w=0.5u l=40u
rout_m10 line_m10_a line_m10_b 1.7k
xslow_m10 line_m10_b dmb10 0 rhigh w=0.5u l=40u
rout_m11 line_m11_a line_m11_b 1.7k
xslow_m11 line_m11_b dmb11 0 rhigh w=0.5u l=40u
rout_m12 line_m12_a line_m12_b 1.7k
xslow_m12 line_m12_b dmb12 0 rhigh w=0.5u l=40u
rout_m13 line_m13_a line_m13_b 1.7k
xslow_m13 line_m13_b dmb13 0 rhigh w=0.5u l=40u
rout_m14 line_m14_a line_m14_b 1.7k
xslow_m14 line_m14_b dmb14 0 rhigh w=0.5u l=40u
rout_m15 line_m15_a line_m15_b 1.7k
xslow_m15 line_m15_b dmb15 0 rhigh w=0.5u l=40u
rout_m16 line_m16_a line_m16_b 1.7k
xslow_m16 line_m16_b dmb16 0 rhigh w=0.5u l=40u
rout_m17 line_m17_a line_m17_b 1.7k
xslow_m17 line_m17_b dmb17 0 rhigh w=0.5u l=40u
rout_m18 line_m18_a line_m18_b 1.7k
xslow_m18 line_m18_b dmb18 0 rhigh w=0.5u l=40u
rout_m19 line_m19_a line_m19_b 1.7k
xslow_m19 line_m19_b dmb19 0 rhigh w=0.5u l=40u
rout_m20 line_m20_a line_m20_b 1.7k
xslow_m20 line_m20_b dmb20 0 rhigh w=0.5u l=40u
rout_m21 line_m21_a line_m21_b 1.7k
xslow_m21 line_m21_b dmb21 0 rhigh w=0.5u l=40u
rout_m22 line_m22_a line_m22_b 1.7k
xslow_m22 line_m22_b dmb22 0 rhigh w=0.5u l=40u
rout_m23 line_m23_a line_m23_b 1.7k
xslow_m23 line_m23_b dmb23 0 rhigh w=0.5u l=40u
rout_m24 line_m24_a line_m24_b 1.7k
xslow_m24 line_m24_b dmb24 0 rhigh w=0.5u l=40u
rout_m25 line_m25_a line_m25_b 1.7k
xslow_m25 line_m25_b dmb25 0 rhigh w=0.5u l=40u
rout_m26 line_m26_a line_m26_b 1.7k
xslow_m26 line_m26_b dmb26 0 rhigh w=0.5u l=40u
rout_m27 line_m27_a line_m27_b 1.7k
xslow_m27 line_m27_b dmb27 0 rhigh w=0.5u l=40u
rout_m28 line_m28_a line_m28_b 1.7k
xslow_m28 line_m28_b dmb28 0 rhigh w=0.5u l=40u
rout_m29 line_m29_a line_m29_b 1.7k
xslow_m29 line_m29_b dmb29 0 rhigh w=0.5u l=40u
rout_m30 line_m30_a line_m30_b 1.7k
xslow_m30 line_m30_b dmb30 0 rhigh w=0.5u l=40u
rout_l0 line_l0_a line_l0_b 1.7k
xslow_l0 line_l0_b dlb0 0 rhigh w=0.5u l=40u
rout_l1 line_l1_a line_l1_b 1.7k
xslow_l1 line_l1_b dlb1 0 rhigh w=0.5u l=30u
rout_l2 line_l2_a line_l2_b 1.7k
xslow_l2 line_l2_b dlb2 0 rhigh w=0.5u l=20u
rout_l3 line_l3_a line_l3_b 1.7k
xslow_l3 line_l3_b dlb3 0 rhigh w=0.5u l=11u
rout_l4 line_l4_a line_l4_b 1.7k
xslow_l4 line_l4_b dlb4 0 rhigh w=0.5u l=5.5u

* device
xcore dmb0 dmb1 dmb2 dmb3 dmb4 dmb5 dmb6 dmb7 dmb8 dmb9 dmb10 dmb11 dmb12 dmb13 dmb14 dmb15 dmb16
+ dmb17 dmb18 dmb19 dmb20 dmb21 dmb22 dmb23 dmb24 dmb25 dmb26 dmb27 dmb28 dmb29 dmb30 dlb0 dlb1 dlb2
+ dlb3 dlb4 phi1e_b bus vrefh vrefl vdd 0 ennaf_dac_core
xshare bus ci1 ci2 ci3 phi1e 0 vdd_drive 0 vdd_drive 0 vdd_drive vdd_drive vrefl vdd 0 ennaf_share

* trapezoidal integration, a fifth faster than gear here with the same DNL
.option method=trap klu
* keeps the analog step control that ngspice otherwise tightens for the bridges
.option xtrtol=7
* the last code is read at 1578 ns
.tran 100p 1.58u 0 0.5n
.save v(sample) v(bus)
.control
set num_threads=1
run
rusage time totiter accept rejected
set wr_singlescale
set wr_vecnames
wrdata dnl.txt v(sample) v(bus)
.endc
.end
