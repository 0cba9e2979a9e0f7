Ennaf DNL bench: DAC core driven like ennaf_dac_logic, select gates as load
.include $ROOT/cells/ennaf_share.spice

* supply ramp, then the references
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 1
vdrive drive_source 0 pwl(0 0 200n {vdd})
rdrive drive_source vdd_drive 1
vrefh_source vrefh_source 0 pwl(0 0 200n 0 250n {vrefh})
rrefh vrefh_source vrefh 50
vrefl_source vrefl_source 0 pwl(0 0 200n 0 250n {vrefl})
rrefl vrefl_source vrefl 50
xdecouple_high vrefh 0 cap_cmim w=81.6u l=81.6u
xdecouple_low vrefl 0 cap_cmim w=81.6u l=81.6u

* phases
* one conversion every 20 ns: phase 1 with phi1e leading by 0.3 ns at both edges, then the bus holds
* because the select gates stay open
vphi1e phi1e_source 0 pulse(0 {vdd} 300n 100p 100p 9.3n 20n)
vphi1e_b phi1e_b_source 0 pulse({vdd} 0 300n 100p 100p 9.3n 20n)
vphi1 phi1_source 0 pulse(0 {vdd} 300.3n 100p 100p 9.3n 20n)
vsample sample_source 0 pulse(0 {vdd} 312n 100p 100p 9.9n 20n)
xphi1e phi1e phi1e_source vdd_drive 0 sg13g2_buf_1
xphi1e_b phi1e_b phi1e_b_source vdd_drive 0 sg13g2_buf_1
xsample sample sample_source vdd_drive 0 sg13g2_buf_1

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
.model either d_or(rise_delay=10p fall_delay=10p)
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
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* line buffers
* The long pull-up of the logic gives each drive line edges of about 1 ns, so a series rhigh sized
* for the gate load of its line does the same here.
xbuffer_m0 line_m0_b line_m0_a vdd_drive 0 sg13g2_buf_1
xslow_m0 line_m0_b dmb0 0 rhigh w=0.5u l=40u
xbuffer_m1 line_m1_b line_m1_a vdd_drive 0 sg13g2_buf_1
xslow_m1 line_m1_b dmb1 0 rhigh w=0.5u l=40u
xbuffer_m2 line_m2_b line_m2_a vdd_drive 0 sg13g2_buf_1
xslow_m2 line_m2_b dmb2 0 rhigh w=0.5u l=40u
xbuffer_m3 line_m3_b line_m3_a vdd_drive 0 sg13g2_buf_1
xslow_m3 line_m3_b dmb3 0 rhigh w=0.5u l=40u
xbuffer_m4 line_m4_b line_m4_a vdd_drive 0 sg13g2_buf_1
xslow_m4 line_m4_b dmb4 0 rhigh w=0.5u l=40u
xbuffer_m5 line_m5_b line_m5_a vdd_drive 0 sg13g2_buf_1
xslow_m5 line_m5_b dmb5 0 rhigh w=0.5u l=40u
xbuffer_m6 line_m6_b line_m6_a vdd_drive 0 sg13g2_buf_1
xslow_m6 line_m6_b dmb6 0 rhigh w=0.5u l=40u
xbuffer_m7 line_m7_b line_m7_a vdd_drive 0 sg13g2_buf_1
xslow_m7 line_m7_b dmb7 0 rhigh w=0.5u l=40u
xbuffer_m8 line_m8_b line_m8_a vdd_drive 0 sg13g2_buf_1
xslow_m8 line_m8_b dmb8 0 rhigh w=0.5u l=40u
xbuffer_m9 line_m9_b line_m9_a vdd_drive 0 sg13g2_buf_1
xslow_m9 line_m9_b dmb9 0 rhigh w=0.5u l=40u
xbuffer_m10 line_m10_b line_m10_a vdd_drive 0 sg13g2_buf_1
xslow_m10 line_m10_b dmb10 0 rhigh w=0.5u l=40u
xbuffer_m11 line_m11_b line_m11_a vdd_drive 0 sg13g2_buf_1
xslow_m11 line_m11_b dmb11 0 rhigh w=0.5u l=40u
xbuffer_m12 line_m12_b line_m12_a vdd_drive 0 sg13g2_buf_1
xslow_m12 line_m12_b dmb12 0 rhigh w=0.5u l=40u
xbuffer_m13 line_m13_b line_m13_a vdd_drive 0 sg13g2_buf_1
xslow_m13 line_m13_b dmb13 0 rhigh w=0.5u l=40u
xbuffer_m14 line_m14_b line_m14_a vdd_drive 0 sg13g2_buf_1
xslow_m14 line_m14_b dmb14 0 rhigh w=0.5u l=40u
xbuffer_m15 line_m15_b line_m15_a vdd_drive 0 sg13g2_buf_1
xslow_m15 line_m15_b dmb15 0 rhigh w=0.5u l=40u
xbuffer_m16 line_m16_b line_m16_a vdd_drive 0 sg13g2_buf_1
xslow_m16 line_m16_b dmb16 0 rhigh w=0.5u l=40u
xbuffer_m17 line_m17_b line_m17_a vdd_drive 0 sg13g2_buf_1
xslow_m17 line_m17_b dmb17 0 rhigh w=0.5u l=40u
xbuffer_m18 line_m18_b line_m18_a vdd_drive 0 sg13g2_buf_1
xslow_m18 line_m18_b dmb18 0 rhigh w=0.5u l=40u
xbuffer_m19 line_m19_b line_m19_a vdd_drive 0 sg13g2_buf_1
xslow_m19 line_m19_b dmb19 0 rhigh w=0.5u l=40u
xbuffer_m20 line_m20_b line_m20_a vdd_drive 0 sg13g2_buf_1
xslow_m20 line_m20_b dmb20 0 rhigh w=0.5u l=40u
xbuffer_m21 line_m21_b line_m21_a vdd_drive 0 sg13g2_buf_1
xslow_m21 line_m21_b dmb21 0 rhigh w=0.5u l=40u
xbuffer_m22 line_m22_b line_m22_a vdd_drive 0 sg13g2_buf_1
xslow_m22 line_m22_b dmb22 0 rhigh w=0.5u l=40u
xbuffer_m23 line_m23_b line_m23_a vdd_drive 0 sg13g2_buf_1
xslow_m23 line_m23_b dmb23 0 rhigh w=0.5u l=40u
xbuffer_m24 line_m24_b line_m24_a vdd_drive 0 sg13g2_buf_1
xslow_m24 line_m24_b dmb24 0 rhigh w=0.5u l=40u
xbuffer_m25 line_m25_b line_m25_a vdd_drive 0 sg13g2_buf_1
xslow_m25 line_m25_b dmb25 0 rhigh w=0.5u l=40u
xbuffer_m26 line_m26_b line_m26_a vdd_drive 0 sg13g2_buf_1
xslow_m26 line_m26_b dmb26 0 rhigh w=0.5u l=40u
xbuffer_m27 line_m27_b line_m27_a vdd_drive 0 sg13g2_buf_1
xslow_m27 line_m27_b dmb27 0 rhigh w=0.5u l=40u
xbuffer_m28 line_m28_b line_m28_a vdd_drive 0 sg13g2_buf_1
xslow_m28 line_m28_b dmb28 0 rhigh w=0.5u l=40u
xbuffer_m29 line_m29_b line_m29_a vdd_drive 0 sg13g2_buf_1
xslow_m29 line_m29_b dmb29 0 rhigh w=0.5u l=40u
xbuffer_m30 line_m30_b line_m30_a vdd_drive 0 sg13g2_buf_1
xslow_m30 line_m30_b dmb30 0 rhigh w=0.5u l=40u
xbuffer_l0 line_l0_b line_l0_a vdd_drive 0 sg13g2_buf_1
xslow_l0 line_l0_b dlb0 0 rhigh w=0.5u l=40u
xbuffer_l1 line_l1_b line_l1_a vdd_drive 0 sg13g2_buf_1
xslow_l1 line_l1_b dlb1 0 rhigh w=0.5u l=30u
xbuffer_l2 line_l2_b line_l2_a vdd_drive 0 sg13g2_buf_1
xslow_l2 line_l2_b dlb2 0 rhigh w=0.5u l=20u
xbuffer_l3 line_l3_b line_l3_a vdd_drive 0 sg13g2_buf_1
xslow_l3 line_l3_b dlb3 0 rhigh w=0.5u l=11u
xbuffer_l4 line_l4_b line_l4_a vdd_drive 0 sg13g2_buf_1
xslow_l4 line_l4_b dlb4 0 rhigh w=0.5u l=5.5u
xstatic_low static_low 0 vdd_drive 0 sg13g2_buf_1
xstatic_high static_high vdd_drive vdd_drive 0 sg13g2_buf_1

* device
xcore dmb0 dmb1 dmb2 dmb3 dmb4 dmb5 dmb6 dmb7 dmb8 dmb9 dmb10 dmb11 dmb12 dmb13 dmb14 dmb15 dmb16
+ dmb17 dmb18 dmb19 dmb20 dmb21 dmb22 dmb23 dmb24 dmb25 dmb26 dmb27 dmb28 dmb29 dmb30 dlb0 dlb1 dlb2
+ dlb3 dlb4 phi1e_b bus vrefh vrefl vdd 0 ennaf_dac_core
xshare bus ci1 ci2 ci3 phi1e static_low static_high static_low static_high static_low static_high static_high vrefl vdd 0
+ ennaf_share

* trapezoidal integration, a fifth faster than gear here with the same DNL
.option method=trap klu
* keeps the analog step control that ngspice otherwise tightens for the bridges
.option xtrtol=7
.tran 100p 1.9u 0 0.5n
.save v(sample) v(bus)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata dnl.txt v(sample) v(bus)
.endc
.end
