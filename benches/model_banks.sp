Ennaf model block run: every Ci at every ratio and trim code, each bank with its own load

* supplies and references, held
vsupply vdd 0 {vdd}
vrefh vrefh 0 {vrefh}
vrefl vrefl 0 dc {vrefl} ac 0
vmid vmid 0 {vmid}

* phase 1 off and every select gate off; the bus is held, so the dac core is left out
vphi1e phi1e 0 0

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

* ratio and trim lines
vratio8 ratio8 0 0
vratio16 ratio16 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* bus held, and each ci a port of 10 mohm
* One s-parameter run reads each bank with the other two held, and the ports move no ci more than
* picovolts off vmid.
vbus bus 0 dc {vmid} ac 0
vci1 ci1 0 dc {vmid} portnum 1 z0 0.01
vci2 ci2 0 dc {vmid} portnum 2 z0 0.01
vci3 ci3 0 dc {vmid} portnum 3 z0 0.01

* The reset register has no reset pin, and direct iteration from zero found it set at typical,
* which put the reset switches' channels on every ci (+89 fF). Its nodesets start it clear. The
* middle nodes of the bottom-plate switches start at vrefl, without which direct iteration failed
* at most codes and fell back on gmin stepping. The tight reltol and vntol settle the nodes that
* only leakage sets (a segment off at -20 C), which stopped up to 0.3 mV short with the defaults,
* 0.04 fF on ci.
.option rshunt=1e10 reltol=1e-7 vntol=1e-9 keepopinfo
.nodeset v(xshare.reset)=0 v(xshare.reset_q)=0 v(xshare.xreg.net5)=0 v(xshare.xreg.net2)={vdd}
.nodeset v(xci1.middle1_0)={vrefl} v(xci1.middle1_1)={vrefl} v(xci1.middle1_2)={vrefl}
+ v(xci1.middle1_3)={vrefl} v(xci1.middle1_4)={vrefl} v(xci1.middle2)={vrefl}
+ v(xci1.middle2_0)={vrefl} v(xci1.middle2_1)={vrefl} v(xci1.middle2_2)={vrefl}
+ v(xci1.middle2_3)={vrefl} v(xci1.middle2_4)={vrefl} v(xci1.middle3)={vrefl}
+ v(xci1.middle3_0)={vrefl} v(xci1.middle3_1)={vrefl} v(xci1.middle3_2)={vrefl}
+ v(xci1.middle3_3)={vrefl} v(xci1.middle3_4)={vrefl}
.nodeset v(xci2.middle1_0)={vrefl} v(xci2.middle1_1)={vrefl} v(xci2.middle1_2)={vrefl}
+ v(xci2.middle1_3)={vrefl} v(xci2.middle1_4)={vrefl} v(xci2.middle2)={vrefl}
+ v(xci2.middle2_0)={vrefl} v(xci2.middle2_1)={vrefl} v(xci2.middle2_2)={vrefl}
+ v(xci2.middle2_3)={vrefl} v(xci2.middle2_4)={vrefl} v(xci2.middle3)={vrefl}
+ v(xci2.middle3_0)={vrefl} v(xci2.middle3_1)={vrefl} v(xci2.middle3_2)={vrefl}
+ v(xci2.middle3_3)={vrefl} v(xci2.middle3_4)={vrefl}
.nodeset v(xci3.middle1_0)={vrefl} v(xci3.middle1_1)={vrefl} v(xci3.middle1_2)={vrefl}
+ v(xci3.middle1_3)={vrefl} v(xci3.middle1_4)={vrefl} v(xci3.middle2)={vrefl}
+ v(xci3.middle2_0)={vrefl} v(xci3.middle2_1)={vrefl} v(xci3.middle2_2)={vrefl}
+ v(xci3.middle2_3)={vrefl} v(xci3.middle2_4)={vrefl} v(xci3.middle3)={vrefl}
+ v(xci3.middle3_0)={vrefl} v(xci3.middle3_1)={vrefl} v(xci3.middle3_2)={vrefl}
+ v(xci3.middle3_3)={vrefl} v(xci3.middle3_4)={vrefl}

.control
set num_threads=1

* Logic lines are driven to 1.1 V, a high level at every corner.
set reset_max_v = 0
foreach ratio 4 8 16
  let high8 = 1.1*($ratio eq 8)
  let high16 = 1.1*($ratio eq 16)
  alter vratio8 dc = $&high8
  alter vratio16 dc = $&high16
  foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let bit0 = 1.1*($trim - 2*floor($trim/2))
    let bit1 = 1.1*(floor($trim/2) - 2*floor($trim/4))
    let bit2 = 1.1*(floor($trim/4) - 2*floor($trim/8))
    let bit3 = 1.1*(floor($trim/8) - 2*floor($trim/16))
    let bit4 = 1.1*floor($trim/16)
    alter vtrim0 dc = $&bit0
    alter vtrim1 dc = $&bit1
    alter vtrim2 dc = $&bit2
    alter vtrim3 dc = $&bit3
    alter vtrim4 dc = $&bit4
    sp lin 1 1meg 1meg
    foreach bank 1 2 3
      let c = imag(Y_{$bank}_{$bank})/6.283185307e6
      echo ci{$bank}_r{$ratio}_t{$trim} = $&c
    end

    * reset level in the operating point, the plot ahead of the s-parameters
    setplot previous
    let highest = max($reset_max_v, v(xshare.reset))
    set reset_max_v = "$&highest"
    destroy all
  end
end
echo reset_max_v = $reset_max_v
quit
.endc
.end
