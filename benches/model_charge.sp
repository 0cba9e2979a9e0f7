Ennaf model block run: net select-gate charge of each share at 0.2, 0.4, 0.6, 0.8 and 1.0 V

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlow lowsrc 0 {vrefl}
rlow lowsrc vrefl 50
xlowdec vrefl 0 cap_cmim w=81.596u l=81.596u

* phases, 40 ns sample, 0.5 ns gaps
vp1e p1e 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 9.4n 40n)
vp2 p2 0 pulse(0 {vdd} 10.2n 0.1n 0.1n 9.4n 40n)
vp2b p2b 0 pulse({vdd} 0 10.2n 0.1n 0.1n 9.4n 40n)
vp3 p3 0 pulse(0 {vdd} 20.2n 0.1n 0.1n 9.4n 40n)
vp3b p3b 0 pulse({vdd} 0 20.2n 0.1n 0.1n 9.4n 40n)
vp4 p4 0 pulse(0 {vdd} 30.2n 0.1n 0.1n 9.4n 40n)
vp4b p4b 0 pulse({vdd} 0 30.2n 0.1n 0.1n 9.4n 40n)
xd1e phi1e p1e vdd 0 sg13g2_buf_4
xd2 phi2 p2 vdd 0 sg13g2_buf_4
xd2b phi2_b p2b vdd 0 sg13g2_buf_4
xd3 phi3 p3 vdd 0 sg13g2_buf_4
xd3b phi3_b p3b vdd 0 sg13g2_buf_4
xd4 phi4 p4 vdd 0 sg13g2_buf_4
xd4b phi4_b p4b vdd 0 sg13g2_buf_4

* reset for the first two samples, dropped at the start of phase 3
vrst rstin 0 pwl(0 {vdd} 60.2n {vdd} 60.3n 0)
xdrst cireset rstin vdd 0 sg13g2_buf_1

* bus: 1 pf set in phase 1, at 0.2 to 1.0 V in samples 2 to 6
vbus busset 0 pwl(0n 0.2 115n 0.2 116n 0.4 155n 0.4 156n 0.6 195n 0.6 196n 0.8 235n 0.8 236n 1.0)
rbus busset busdrive 50
sbus busdrive bus phi1e 0 bench_switch
xcs buscap 0 cap_cmim w=25.767u l=25.767u
vsbus buscap bus 0

* each ci preset to the bus level through the three phases ahead of its share
vpre1 prein1 0 pulse(0 {vdd} 60.5n 0.1n 0.1n 28.8n 40n)
vpre2 prein2 0 pulse(0 {vdd} 70.5n 0.1n 0.1n 28.8n 40n)
vpre3 prein3 0 pulse(0 {vdd} 80.5n 0.1n 0.1n 28.8n 40n)
xdpre1 preset1 prein1 vdd 0 sg13g2_buf_1
xdpre2 preset2 prein2 vdd 0 sg13g2_buf_1
xdpre3 preset3 prein3 vdd 0 sg13g2_buf_1
vset1 set1 0 pwl(0n 0.2 95n 0.2 96n 0.4 135n 0.4 136n 0.6 175n 0.6 176n 0.8 215n 0.8 216n 1.0)
vset2 set2 0 pwl(0n 0.2 105n 0.2 106n 0.4 145n 0.4 146n 0.6 185n 0.6 186n 0.8 225n 0.8 226n 1.0)
vset3 set3 0 pwl(0n 0.2 115n 0.2 116n 0.4 155n 0.4 156n 0.6 195n 0.6 196n 0.8 235n 0.8 236n 1.0)
rset1 set1 setdrive1 50
rset2 set2 setdrive2 50
rset3 set3 setdrive3 50
sset1 setdrive1 bank1 preset1 0 bench_switch
sset2 setdrive2 bank2 preset2 0 bench_switch
sset3 setdrive3 bank3 preset3 0 bench_switch

* Bus and ci are set through ideal switches, so the charge read is the select gate's alone. A
* transmission gate left the bus 28 mV short of 0.6 V at ss -20 c, and the share that closed the
* gap put 0.6 fC of bus parasitic into the reading of bank 1.
.model bench_switch sw vt=0.6 vh=0.05 ron=20 roff=1e13

* ratio 8, trim 16
vhigh highin 0 {vdd}
vzero zeroin 0 0
xdhigh high highin vdd 0 sg13g2_buf_1
xdzero zero zeroin vdd 0 sg13g2_buf_1

* device under test
xshare bus ci1 ci2 ci3 phi1e phi2 phi2_b phi3 phi3_b phi4 phi4_b cireset vrefl vdd 0 ennaf_share
vsci1 bank1 ci1 0
vsci2 bank2 ci2 0
vsci3 bank3 ci3 0
xci1 bank1 high zero zero zero zero zero high vrefl vdd 0 ennaf_cibank
xci2 bank2 high zero zero zero zero zero high vrefl vdd 0 ennaf_cibank
xci3 bank3 high zero zero zero zero zero high vrefl vdd 0 ennaf_cibank creduce=0.374p

* ci3 load: mixer input and comparator input
xmixer bank3 0 cap_cmim w=14.089u l=14.089u
xcomparator bank3 0 cap_cmim w=3.599u l=3.599u

.option method=gear reltol=1e-4
* The operating point fails at -20 c with nodes held only by off switches. 100 pa at 1 v
* is far below any charge measured here, but it adds about 4 na to the bank leakage, which
* therefore reads high.
.option rshunt=1e10

.control
set num_threads=1
save bus bank1 bank2 bank3 i(vsbus) i(vsci1) i(vsci2) i(vsci3)
tran 0.1n 281n

* net charge a share leaves on bus and ci in samples 2 to 6, negative when taken
let s = 1
foreach level 0p2 0p4 0p6 0p8 1p0
  let s = s + 1
  foreach k 1 2 3
    let t0 = (40*s + 10*$k + 0.15)*1e-9
    let t1 = t0 + 9.8e-9
    meas tran qbus integ i(vsbus) from=$&t0 to=$&t1
    meas tran qci integ i(vsci$k) from=$&t0 to=$&t1
    let q = -(qbus + qci)*1e15
    echo q{$k}_{$level}_fc = $&q
  end
end
quit
.endc
.end
