ennaf dac logic and core

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vhigh vrefh_source 0 {vrefh}
rhigh vrefh_source vrefh 50
xdecouplehigh vrefh 0 cap_cmim w=81.6u l=81.6u
vlow vrefl_source 0 {vrefl}
rlow vrefl_source vrefl 50
xdecouplelow vrefl 0 cap_cmim w=81.6u l=81.6u

* phases
* phase 1 spans 1 to 11 ns of every 40 ns sample, and phi1e leads phi1 by 0.3 ns at both edges.
* The precharge starts closed because the operating point fails at ss -20 C with bus and bridge floating.
vphi1 phi1_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 40n)
xphi1 phi1 phi1_source vdd 0 sg13g2_buf_1
vphi1e phi1e_source 0 pulse(0 {vdd} 10.7n 100p 100p 29.9n 40n)
xphi1e phi1e_b phi1e_source vdd 0 sg13g2_buf_1

* code lines
* codes 1023, 0, 1023, 1023, 1, 31, 32, 512, then cal low over 1023 and cal high over 0;
* each changes 21 ns into the sample before its own
vmsbfirst code_msbfirst 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 61n 0 61.1n {vdd} 141n {vdd} 141.1n 0 221n 0 221.1n {vdd} 341n {vdd} 341.1n 0)
vmsbmiddle code_msbmiddle 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 61n 0 61.1n {vdd} 141n {vdd} 141.1n 0 261n 0 261.1n {vdd} 341n {vdd} 341.1n 0)
vmsbupper code_msbupper 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 61n 0 61.1n {vdd} 141n {vdd} 141.1n 0 301n 0 301.1n {vdd} 341n {vdd} 341.1n 0)
vlsbfirst code_lsbfirst 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 61n 0 61.1n {vdd} 221n {vdd} 221.1n 0 301n 0 301.1n {vdd} 341n {vdd} 341.1n 0)
vlsbupper code_lsbupper 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 61n 0 61.1n {vdd} 141n {vdd} 141.1n 0 181n 0 181.1n {vdd} 221n {vdd} 221.1n 0 301n 0 301.1n {vdd} 341n {vdd} 341.1n 0)
vcal cal_source 0 pwl(0 0 301n 0 301.1n {vdd})
vcalhigh calhigh_source 0 pwl(0 0 341n 0 341.1n {vdd})
xinm0 msb0 code_msbfirst vdd 0 sg13g2_buf_1
xinm1 msb1 code_msbmiddle vdd 0 sg13g2_buf_1
xinm2 msb2 code_msbmiddle vdd 0 sg13g2_buf_1
xinm3 msb3 code_msbmiddle vdd 0 sg13g2_buf_1
xinm4 msb4 code_msbmiddle vdd 0 sg13g2_buf_1
xinm5 msb5 code_msbmiddle vdd 0 sg13g2_buf_1
xinm6 msb6 code_msbmiddle vdd 0 sg13g2_buf_1
xinm7 msb7 code_msbmiddle vdd 0 sg13g2_buf_1
xinm8 msb8 code_msbmiddle vdd 0 sg13g2_buf_1
xinm9 msb9 code_msbmiddle vdd 0 sg13g2_buf_1
xinm10 msb10 code_msbmiddle vdd 0 sg13g2_buf_1
xinm11 msb11 code_msbmiddle vdd 0 sg13g2_buf_1
xinm12 msb12 code_msbmiddle vdd 0 sg13g2_buf_1
xinm13 msb13 code_msbmiddle vdd 0 sg13g2_buf_1
xinm14 msb14 code_msbmiddle vdd 0 sg13g2_buf_1
xinm15 msb15 code_msbmiddle vdd 0 sg13g2_buf_1
xinm16 msb16 code_msbupper vdd 0 sg13g2_buf_1
xinm17 msb17 code_msbupper vdd 0 sg13g2_buf_1
xinm18 msb18 code_msbupper vdd 0 sg13g2_buf_1
xinm19 msb19 code_msbupper vdd 0 sg13g2_buf_1
xinm20 msb20 code_msbupper vdd 0 sg13g2_buf_1
xinm21 msb21 code_msbupper vdd 0 sg13g2_buf_1
xinm22 msb22 code_msbupper vdd 0 sg13g2_buf_1
xinm23 msb23 code_msbupper vdd 0 sg13g2_buf_1
xinm24 msb24 code_msbupper vdd 0 sg13g2_buf_1
xinm25 msb25 code_msbupper vdd 0 sg13g2_buf_1
xinm26 msb26 code_msbupper vdd 0 sg13g2_buf_1
xinm27 msb27 code_msbupper vdd 0 sg13g2_buf_1
xinm28 msb28 code_msbupper vdd 0 sg13g2_buf_1
xinm29 msb29 code_msbupper vdd 0 sg13g2_buf_1
xinm30 msb30 code_msbupper vdd 0 sg13g2_buf_1
xinl0 lsb0 code_lsbfirst vdd 0 sg13g2_buf_1
xinl1 lsb1 code_lsbupper vdd 0 sg13g2_buf_1
xinl2 lsb2 code_lsbupper vdd 0 sg13g2_buf_1
xinl3 lsb3 code_lsbupper vdd 0 sg13g2_buf_1
xinl4 lsb4 code_lsbupper vdd 0 sg13g2_buf_1
xincal cal cal_source vdd 0 sg13g2_buf_1
xincalhigh calhigh calhigh_source vdd 0 sg13g2_buf_1

* device under test
xlogic msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15 msb16
+ msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 lsb0 lsb1 lsb2
+ lsb3 lsb4 cal calhigh phi1 dmb0 dmb1 dmb2 dmb3 dmb4 dmb5 dmb6 dmb7 dmb8 dmb9 dmb10 dmb11 dmb12
+ dmb13 dmb14 dmb15 dmb16 dmb17 dmb18 dmb19 dmb20 dmb21 dmb22 dmb23 dmb24 dmb25 dmb26 dmb27 dmb28
+ dmb29 dmb30 dlb0 dlb1 dlb2 dlb3 dlb4 vdd 0 ennaf_dac_logic
xcore dmb0 dmb1 dmb2 dmb3 dmb4 dmb5 dmb6 dmb7 dmb8 dmb9 dmb10 dmb11 dmb12 dmb13 dmb14 dmb15 dmb16
+ dmb17 dmb18 dmb19 dmb20 dmb21 dmb22 dmb23 dmb24 dmb25 dmb26 dmb27 dmb28 dmb29 dmb30 dlb0 dlb1 dlb2
+ dlb3 dlb4 phi1e_b bus vrefh vrefl vdd 0 ennaf_dac_core

* select gates' off capacitance as one 20 fF load
xselectload bus 0 cap_cmim w=3.6u l=3.6u

* precharge resistance probes, 100 uA in the fourth phase 1 at code 1023
iprobebus 0 bus pulse(0 100u 123.5n 100p 100p 3n 1)
iprobebridge 0 xcore.bridge pulse(0 100u 127n 100p 100p 3n 1)

* unit capacitor for the bus parasitic estimate
vunit unit_top 0 pwl(0 0 2n 0 12n 1)
xunit unit_top 0 cap_cmim w=4.4u l=4.4u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(bus) v(xcore.bridge) v(vrefh) v(vrefl) v(phi1) v(phi1e_b) i(vunit)
+ v(xcore.plate_msb0) v(xcore.plate_msb30) v(xcore.plate_lsb0) v(xcore.plate_lsb4)

* The block runs of the model set levels_only in a control section ahead of this one, and take
* the full-scale error alone, which the second phase 1 gives.
if $?levels_only
  tran 0.25n 120n
  meas tran vbus_code1023 avg v(bus) from=110n to=118n
  meas tran vrefh_settled avg v(vrefh) from=110n to=118n
  let fullscale_error_mv = (vbus_code1023 - vrefh_settled)*1e3
  print fullscale_error_mv
  quit
end
tran 0.25n 400n

* bus after phase 1
meas tran vbus_code0 avg v(bus) from=70n to=78n
meas tran vbus_code1023 avg v(bus) from=110n to=118n
meas tran vbus_code1 avg v(bus) from=190n to=198n
meas tran vbus_code31 avg v(bus) from=230n to=238n
meas tran vbus_code32 avg v(bus) from=270n to=278n
meas tran vbus_code512 avg v(bus) from=310n to=318n
meas tran vbus_cal_low avg v(bus) from=350n to=358n
meas tran vbus_cal_high avg v(bus) from=390n to=398n
meas tran vrefh_settled avg v(vrefh) from=110n to=118n
meas tran vrefl_settled avg v(vrefl) from=110n to=118n
let lsb_v = (vbus_code1023 - vbus_code0) / 1023
let msb_step_lsb = (vbus_code32 - vbus_code31) / lsb_v
let fullscale_error_mv = 1000 * (vbus_code1023 - vrefh_settled)
print vbus_code0 vbus_code1 vbus_code31 vbus_code32 vbus_code512 vbus_code1023 vbus_cal_low vbus_cal_high
print msb_step_lsb fullscale_error_mv

* endpoint linearity at the measured codes
let inl_code1 = (vbus_code1 - vbus_code0) / lsb_v - 1
let inl_code31 = (vbus_code31 - vbus_code0) / lsb_v - 31
let inl_code32 = (vbus_code32 - vbus_code0) / lsb_v - 32
let inl_code512 = (vbus_code512 - vbus_code0) / lsb_v - 512
let inl_max_lsb = max(max(abs(inl_code1), abs(inl_code31)), max(abs(inl_code32), abs(inl_code512)))
print inl_max_lsb

* bus parasitic from the gain g
meas tran unit_current avg i(vunit) from=4n to=11n
let cu_ff = abs(unit_current) * 1e-8 * 1e15
let gain = (vbus_code1023 - vbus_code0) / (vrefh_settled - vrefl_settled)
let bus_parasitic_ff = cu_ff * 1023 / 32 * (1 / gain - 1)
print cu_ff gain bus_parasitic_ff

* overshoot above vrefh over the falling step, second sample, and the rising step, third sample
let bus_over = v(bus) - v(vrefh)
let bridge_over = v(xcore.bridge) - v(vrefh)
meas tran peak_bus_fall_v max bus_over from=40.5n to=80.5n
meas tran peak_bridge_fall_v max bridge_over from=40.5n to=80.5n
meas tran peak_bus_rise_v max bus_over from=80.5n to=120.5n
meas tran peak_bridge_rise_v max bridge_over from=80.5n to=120.5n
let peak_bus_v = max(peak_bus_fall_v, peak_bus_rise_v)
let peak_bridge_v = max(peak_bridge_fall_v, peak_bridge_rise_v)
print peak_bus_v peak_bridge_v

* plate edges, 10 to 90%, in the falling step
* Every plate rises under the precharge and is loaded by its unit, so the rises give edge_min_ns.
* At code 0 all 62 plates fall together with bus and bridge floating, and those returns are
* reported apart as return_edge_min_ns.
let low_mark = vrefl_settled + 0.1 * (vrefh_settled - vrefl_settled)
let high_mark = vrefl_settled + 0.9 * (vrefh_settled - vrefl_settled)
meas tran rise_msb0 trig v(xcore.plate_msb0) val=$&low_mark rise=1 td=40n targ v(xcore.plate_msb0) val=$&high_mark rise=1 td=40n
meas tran fall_msb0 trig v(xcore.plate_msb0) val=$&high_mark fall=1 td=50n targ v(xcore.plate_msb0) val=$&low_mark fall=1 td=50n
meas tran rise_msb30 trig v(xcore.plate_msb30) val=$&low_mark rise=1 td=40n targ v(xcore.plate_msb30) val=$&high_mark rise=1 td=40n
meas tran fall_msb30 trig v(xcore.plate_msb30) val=$&high_mark fall=1 td=50n targ v(xcore.plate_msb30) val=$&low_mark fall=1 td=50n
meas tran rise_lsb0 trig v(xcore.plate_lsb0) val=$&low_mark rise=1 td=40n targ v(xcore.plate_lsb0) val=$&high_mark rise=1 td=40n
meas tran fall_lsb0 trig v(xcore.plate_lsb0) val=$&high_mark fall=1 td=50n targ v(xcore.plate_lsb0) val=$&low_mark fall=1 td=50n
meas tran rise_lsb4 trig v(xcore.plate_lsb4) val=$&low_mark rise=1 td=40n targ v(xcore.plate_lsb4) val=$&high_mark rise=1 td=40n
meas tran fall_lsb4 trig v(xcore.plate_lsb4) val=$&high_mark fall=1 td=50n targ v(xcore.plate_lsb4) val=$&low_mark fall=1 td=50n
compose rises values $&rise_msb0 $&rise_msb30 $&rise_lsb0 $&rise_lsb4
compose returns values $&fall_msb0 $&fall_msb30 $&fall_lsb0 $&fall_lsb4
let edge_min_ns = vecmin(rises) * 1e9
let edge_max_ns = max(vecmax(rises), vecmax(returns)) * 1e9
let return_edge_min_ns = vecmin(returns) * 1e9
print edge_min_ns edge_max_ns return_edge_min_ns

* phi1e lead at the core, 50% points
meas tran supply_level avg v(phi1) from=5n to=10n
let mid_mark = supply_level / 2
meas tran phi1_up when v(phi1)=$&mid_mark rise=1 td=40n
meas tran phi1e_up when v(phi1e_b)=$&mid_mark fall=1 td=39n
meas tran phi1_down when v(phi1)=$&mid_mark fall=1 td=40n
meas tran phi1e_down when v(phi1e_b)=$&mid_mark rise=1 td=40n
let lead_rise_ns = (phi1_up - phi1e_up) * 1e9
let lead_fall_ns = (phi1_down - phi1e_down) * 1e9
print lead_rise_ns lead_fall_ns

* precharge resistance
let bridge_drop = v(xcore.bridge) - v(vrefh)
meas tran drop_base avg bus_over from=122.5n to=123.4n
meas tran drop_bus avg bus_over from=125.5n to=126.4n
meas tran drop_bridge_base avg bridge_drop from=122.5n to=123.4n
meas tran drop_bridge avg bridge_drop from=129n to=129.9n
let precharge_bus_ohm = (drop_bus - drop_base) / 100u
let precharge_bridge_ohm = (drop_bridge - drop_bridge_base) / 100u
let precharge_ohm = max(precharge_bus_ohm, precharge_bridge_ohm)
print precharge_bus_ohm precharge_bridge_ohm precharge_ohm
.endc
.end
