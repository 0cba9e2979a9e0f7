.subckt ennaf_share bus ci1 ci2 ci3 phi1e phi2 phi2_b phi3 phi3_b phi4 phi4_b cireset vrefl vdd vss

* select gate to ci1
* with its bottom-plate switch under 1 kohm at ss -20 c from 0.2 to 1.0 v
* The net charge of a share follows the node through the bootstrap: plate and gate are
* lifted from bus and ci by the node voltage, and their capacitance to fixed nodes is lost
* to ground. The main nmos, the pull-down and the plate devices are held small for that
* (about 3 fc/v at typical against 4.3 fc/v at 2 um). The pmos carries no net charge of
* its own (its channel returns what it took) and is kept for the resistance near 1.0 v.
xmn1 bus gate1 ci1 vss sg13_lv_nmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmp1 bus phi2_b ci1 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bootstrap
* The gate rises over about 1 ns through a weak xtop, so bus and ci close most of a
* 0.8 V gap before the gate is a full vdd above either node. The plate is released and
* grounded again through a buffered copy of the phase, after the gate has fallen.
* 38 ff lifts the gate 0.8 to 0.9 vdd above the node at every corner
xcb1 boost1 plate1 cap_cmim w=5u l=5u
* weak, so a rising plate does not push charge into vdd
xchg1 boost1 gate1 vdd boost1 sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtop1 gate1 control1 boost1 boost1 sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Thick oxide, because the plate and control dip to -0.4 v while phi is at vdd, as boost
* shares its charge with the gate before xin lifts the released plate. Both are near
* minimum size, because the charge they couple from a rising phi lifts control above vdd
* and stresses xtop and xxn.
xxp1 control1 phi2 vdd vdd sg13_hv_pmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xxk1 control1 phi2 plate1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxn1 control1 gate1 plate1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xin1 ci1 gate1 plate1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpl1 plate1 late1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xla1 late1 phi2_b vdd vss sg13g2_buf_1
* gate down in about 0.1 ns
xgp1 gate1 vdd guard1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgo1 guard1 phi2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* charge return
* The bootstrap takes about 4 to 9 fc from bus and ci in each share and dumps it to ground.
* A latch set by the phase and cleared by phi1e steps xcr up by vdd during the share and
* back down while the bus is being precharged, which gives most of it back.
xhs1 hold1 phi1e hold1_b vdd vss sg13g2_nor2_1
xhr1 hold1_b phi2 hold1 vdd vss sg13g2_nor2_1
* 5.6 ff, 6.7 fc at 1.2 v, which leaves the share near 0.4 fc at 0.6 v at typical
xcr1 bus hold1 cap_cmim w=1.88u l=1.88u

* select gate to ci2
xmn2 bus gate2 ci2 vss sg13_lv_nmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmp2 bus phi3_b ci2 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bootstrap
xcb2 boost2 plate2 cap_cmim w=5u l=5u
xchg2 boost2 gate2 vdd boost2 sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtop2 gate2 control2 boost2 boost2 sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxp2 control2 phi3 vdd vdd sg13_hv_pmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xxk2 control2 phi3 plate2 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxn2 control2 gate2 plate2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xin2 ci2 gate2 plate2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpl2 plate2 late2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xla2 late2 phi3_b vdd vss sg13g2_buf_1
xgp2 gate2 vdd guard2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgo2 guard2 phi3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* charge return
xhs2 hold2 phi1e hold2_b vdd vss sg13g2_nor2_1
xhr2 hold2_b phi3 hold2 vdd vss sg13g2_nor2_1
xcr2 bus hold2 cap_cmim w=1.88u l=1.88u

* select gate to ci3
xmn3 bus gate3 ci3 vss sg13_lv_nmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmp3 bus phi4_b ci3 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bootstrap
xcb3 boost3 plate3 cap_cmim w=5u l=5u
xchg3 boost3 gate3 vdd boost3 sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtop3 gate3 control3 boost3 boost3 sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxp3 control3 phi4 vdd vdd sg13_hv_pmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xxk3 control3 phi4 plate3 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xxn3 control3 gate3 plate3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xin3 ci3 gate3 plate3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpl3 plate3 late3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xla3 late3 phi4_b vdd vss sg13g2_buf_1
xgp3 gate3 vdd guard3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgo3 guard3 phi4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* charge return
xhs3 hold3 phi1e hold3_b vdd vss sg13g2_nor2_1
xhr3 hold3_b phi4 hold3 vdd vss sg13g2_nor2_1
xcr3 bus hold3 cap_cmim w=1.88u l=1.88u

* ci reset, taken at the start of phase 1
xreg reset_q phi1e cireset vdd vdd vss sg13g2_dfrbpq_1
xrbuf reset reset_q vdd vss sg13g2_buf_4
* about 70 ohm, 1.3 ns with 18 pf
xres1 ci1 reset vrefl vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xres2 ci2 reset vrefl vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xres3 ci3 reset vrefl vss sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* Half-size dummies with source and drain on ci take back the channel and overlap charge
* that each reset switch leaves on its ci as it opens (about 19 fc, -2.2 mv at typical).
* Their gate follows the inverse of reset, so they turn on only after the switch is off.
xrinv reset_b reset vdd vss sg13g2_inv_4
xrd1 ci1 reset_b ci1 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrd2 ci2 reset_b ci2 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrd3 ci3 reset_b ci3 vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends
