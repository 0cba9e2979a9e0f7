Ennaf noise bench: Cs and Ci at Ci/Cs = 4 from the DAC core, sharing network and banks

* supply and references, ramped together so that every node has a defined start at slow_cold
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 1
vrefh_source vrefh_source 0 pwl(0 0 200n {vrefh})
rrefh vrefh_source vrefh 50
xdecouple_high vrefh 0 cap_cmim w=81.6u l=81.6u
vrefl_source vrefl_source 0 pwl(0 0 200n {vrefl})
rrefl vrefl_source vrefl 50
xdecouple_low vrefl 0 cap_cmim w=81.6u l=81.6u
vmid_source vmid_source 0 pwl(0 0 200n {vmid})
rmid vmid_source vmid 50

* one precharge and one phi1e after the ramp
* This sets the bridge node to vrefh and clears the cireset register and the charge-return
* latches, which would otherwise start in any state. Every other phase stays off.
vprecharge precharge_source 0 pulse(0 {vdd} 220n 100p 100p 10n 1)
xphi1e phi1e precharge_source vdd 0 sg13g2_buf_1
xphi1e_b phi1e_b phi1e vdd 0 sg13g2_inv_1

* code 0 with every bottom plate at vrefl, as in phases 2 to 4
xcore vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd phi1e_b bus vrefh vrefl vdd 0 ennaf_dac_core

* sharing network, every select gate off
xshare bus ci1 ci2 ci3 phi1e 0 vdd 0 vdd 0 vdd 0 vrefl vdd 0 ennaf_share

* banks at Ci/Cs = 4, trim code 16
xci1 ci1 0 0 0 0 0 0 vdd vrefl vdd 0 ennaf_cibank
xci2 ci2 0 0 0 0 0 0 vdd vrefl vdd 0 ennaf_cibank
* ci3 is smaller by the mixer input and the comparator, as in the top level
xci3 ci3 0 0 0 0 0 0 vdd vrefl vdd 0 ennaf_cibank creduce=0.374p

* loads on the ci nodes: wire as in the top level, mixer input, comparator held off
cwire_ci1 ci1 0 15f
cwire_ci2 ci2 0 15f
cwire_ci3 ci3 0 15f
xmixer ci3 0 cap_cmim w=14.1u l=14.1u
xcomparator ci3 vmid 0 0 decision vdd 0 ennaf_comparator

* capacitance probes
* Each node is ramped 0.2 V up and down at 1 V/us while the others are held, so the current
* difference gives 2 uA per pF and leakage drops out.
vbus bus 0 pwl(0 0 200n {vmid-0.1} 300n {vmid-0.1} 500n {vmid+0.1} 700n {vmid-0.1})
vci1 ci1 0 pwl(0 0 200n {vmid-0.1} 750n {vmid-0.1} 950n {vmid+0.1} 1150n {vmid-0.1})
vci2 ci2 0 pwl(0 0 200n {vmid-0.1} 750n {vmid-0.1} 950n {vmid+0.1} 1150n {vmid-0.1})
vci3 ci3 0 pwl(0 0 200n {vmid-0.1} 750n {vmid-0.1} 950n {vmid+0.1} 1150n {vmid-0.1})

.option method=gear

.control
set num_threads=1
save i(vbus) i(vci1) i(vci2) i(vci3) v(xshare.reset)
tran 1n 1150n

meas tran bus_up avg i(vbus) from=340n to=460n
meas tran bus_down avg i(vbus) from=540n to=660n
let cs_f = (bus_down - bus_up)/2e6
foreach k 1 2 3
  meas tran ci{$k}_up avg i(vci$k) from=790n to=910n
  meas tran ci{$k}_down avg i(vci$k) from=990n to=1110n
  let ci{$k}_f = (ci{$k}_down - ci{$k}_up)/2e6
end

* a reset switch left on would not show in the current difference
meas tran reset_v max v(xshare.reset) from=300n to=1150n
print cs_f ci1_f ci2_f ci3_f reset_v > capacitance.txt
quit
.endc
.end
