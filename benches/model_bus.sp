Ennaf model block run: Cs on the bus with the share network attached, and the dac array

* supplies and references, held
vsupply vdd 0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 dc {vrefl} ac 0
vmid vmid 0 {vmid}

* phase 1 off, so the precharge is open and every select gate off
vphi1e phi1e 0 0
xphi1e_b phi1e_b phi1e vdd 0 sg13g2_inv_1

* code 0 with every bottom plate at vrefl, as in phases 2 to 4
xcore vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd phi1e_b bus vrefh vrefl vdd 0 ennaf_dac_core

* sharing network and banks as in the top level
xshare bus ci1 ci2 ci3 phi1e 0 vdd 0 vdd 0 vdd 0 vrefl vdd 0 ennaf_share
xci1 ci1 ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 vrefl vdd 0 ennaf_cibank
xci2 ci2 ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 vrefl vdd 0 ennaf_cibank
xci3 ci3 ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 vrefl vdd 0 ennaf_cibank creduce=0.374p
cwire_ci1 ci1 0 15f
cwire_ci2 ci2 0 15f
cwire_ci3 ci3 0 15f

* ci3 loads: mixer input and the comparator, not strobed
xmixer ci3 0 cap_cmim w=14.1u l=14.1u
xcomparator ci3 vmid 0 0 decision vdd 0 ennaf_comparator

* ratio 8 and trim code 16, at a high level of 1.1 V for every corner
vratio8 ratio8 0 1.1
vratio16 ratio16 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 1.1

* probes at mid-level
vbus bus 0 dc {vmid} ac 0
vci1 ci1 0 dc {vmid} ac 0
vci2 ci2 0 dc {vmid} ac 0
vci3 ci3 0 dc {vmid} ac 0

* The reset register has no reset pin, and the operating point found it set at typical by
* direct iteration, which put the reset switches' channels on every ci (+89 fF). Gmin stepping
* from zero finds it clear at every corner, and the run checks the reset level in the operating
* point, which is kept.
.option rshunt=1e10 noopiter keepopinfo

.control
set num_threads=1

* bus in a share: every capacitance to the held nodes
alter vbus acmag = 1
ac lin 1 1meg 1meg
let cs_f = imag(-i(vbus))/6.283185307e6
print cs_f
setplot previous
let reset_v = v(xshare.reset)
print reset_v
destroy all

* dac array: the charge that the plates at vrefl couple into the held bus
alter vbus acmag = 0
alter vrefl acmag = 1
ac lin 1 1meg 1meg
let cdac_f = imag(i(vbus))/6.283185307e6
print cdac_f
quit
.endc
.end
