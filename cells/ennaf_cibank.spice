.subckt ennaf_cibank top ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 vrefl vdd vss creduce=0

* enables
xen2n en2_b ratio8 ratio16 vdd vss sg13g2_nor2_1
xen2 en2 en2_b vdd vss sg13g2_inv_1
xen3n en3_b ratio16 vdd vss sg13g2_inv_1
xen3 en3 en3_b vdd vss sg13g2_inv_1
xtrimn0 trim0_b trim0 vdd vss sg13g2_inv_1
xtrimn1 trim1_b trim1 vdd vss sg13g2_inv_1
xtrimn2 trim2_b trim2 vdd vss sg13g2_inv_1
xtrimn3 trim3_b trim3 vdd vss sg13g2_inv_1
xtrimn4 trim4_b trim4 vdd vss sg13g2_inv_1

* Every capacitor that is switched off has its bottom plate tied to the top plate by a weak
* transmission gate, so it holds no charge and cannot be driven below ground.

* Each bottom-plate switch is two devices in series with the resistance of one switch sized
* for 0.15 ns with its capacitor at ss -20 c. The device at the plate is 1.5 times that width,
* to keep the junction on the plate small, and the one below 3 times. While off, their middle
* node is held at vrefl, so the device at the plate has its gate 0.2 v below its source and
* leaks about 100 times less at ff 85 c. Plates returned to vrefl would need one device, but
* out would then carry the kick that the bus precharge puts on vrefl as the comparator strobes.

* Segments and trim arrays are sized on the bank block run, every parasitic of the top node
* counted, for Ci4/Ci8 = 0.50 and Ci16/Ci8 = 2.06 at every trim code. An exact 1 : 2 : 4 would
* leave Ci/Cs = 16 on its limit whenever the calibration at 8 lands 2% fast. The switch junctions
* do not follow the mim corners, which move Ci4/Ci8 by about 0.004 at ff 85 c and ss -20 c.

* always-on segment, 4 cs
xc1 top vss cap_cmim w={(-0.16+sqrt(0.0256+6*(3334.3-creduce*1e15)))/3*1u} l={(-0.16+sqrt(0.0256+6*(3334.3-creduce*1e15)))/3*1u}
xc1t0 top bottom1_0 cap_cmim w=4.177u l=4.177u
xs1t0 bottom1_0 trim0 middle1_0 vss sg13_lv_nmos w=0.32u l=0.13u ng=1 as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
xd1t0 middle1_0 trim0 vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xh1t0 vrefl trim0_b middle1_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t0 top trim0_b bottom1_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t0 top trim0 bottom1_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t1 top bottom1_1 cap_cmim w=5.929u l=5.929u
xs1t1 bottom1_1 trim1 middle1_1 vss sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xd1t1 middle1_1 trim1 vss vss sg13_lv_nmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xh1t1 vrefl trim1_b middle1_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t1 top trim1_b bottom1_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t1 top trim1 bottom1_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t2 top bottom1_2 cap_cmim w=8.407u l=8.407u
xs1t2 bottom1_2 trim2 middle1_2 vss sg13_lv_nmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u
xd1t2 middle1_2 trim2 vss vss sg13_lv_nmos w=2.58u l=0.13u ng=1 as=0.8772p ad=0.8772p ps=5.84u pd=5.84u
xh1t2 vrefl trim2_b middle1_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t2 top trim2_b bottom1_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t2 top trim2 bottom1_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t3 top bottom1_3 cap_cmim w=11.912u l=11.912u
xs1t3 bottom1_3 trim3 middle1_3 vss sg13_lv_nmos w=2.58u l=0.13u ng=1 as=0.8772p ad=0.8772p ps=5.84u pd=5.84u
xd1t3 middle1_3 trim3 vss vss sg13_lv_nmos w=5.15u l=0.13u ng=1 as=1.751p ad=1.751p ps=10.98u pd=10.98u
xh1t3 vrefl trim3_b middle1_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t3 top trim3_b bottom1_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t3 top trim3 bottom1_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t4 top bottom1_4 cap_cmim w=16.867u l=16.867u
xs1t4 bottom1_4 trim4 middle1_4 vss sg13_lv_nmos w=5.15u l=0.13u ng=1 as=1.751p ad=1.751p ps=10.98u pd=10.98u
xd1t4 middle1_4 trim4 vss vss sg13_lv_nmos w=10.31u l=0.13u ng=1 as=3.5054p ad=3.5054p ps=21.3u pd=21.3u
xh1t4 vrefl trim4_b middle1_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t4 top trim4_b bottom1_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t4 top trim4 bottom1_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment of 4 cs, its trim switched through the segment switch
xc2 top bottom2 cap_cmim w=49.526u l=49.526u
xs2 bottom2 en2 middle2 vss sg13_lv_nmos w=44u l=0.13u ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xd2 middle2 en2 vss vss sg13_lv_nmos w=88u l=0.13u ng=1 as=29.92p ad=29.92p ps=176.68u pd=176.68u
xh2 vrefl en2_b middle2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2 top en2_b bottom2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2 top en2 bottom2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t0 top bottom2_0 cap_cmim w=4.620u l=4.620u
xs2t0 bottom2_0 trim0 middle2_0 vss sg13_lv_nmos w=0.39u l=0.13u ng=1 as=0.1326p ad=0.1326p ps=1.46u pd=1.46u
xd2t0 middle2_0 trim0 bottom2 vss sg13_lv_nmos w=0.79u l=0.13u ng=1 as=0.2686p ad=0.2686p ps=2.26u pd=2.26u
xh2t0 vrefl trim0_b middle2_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t0 top trim0_b bottom2_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t0 top trim0 bottom2_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t1 top bottom2_1 cap_cmim w=6.555u l=6.555u
xs2t1 bottom2_1 trim1 middle2_1 vss sg13_lv_nmos w=0.79u l=0.13u ng=1 as=0.2686p ad=0.2686p ps=2.26u pd=2.26u
xd2t1 middle2_1 trim1 bottom2 vss sg13_lv_nmos w=1.57u l=0.13u ng=1 as=0.5338p ad=0.5338p ps=3.82u pd=3.82u
xh2t1 vrefl trim1_b middle2_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t1 top trim1_b bottom2_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t1 top trim1 bottom2_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t2 top bottom2_2 cap_cmim w=9.293u l=9.293u
xs2t2 bottom2_2 trim2 middle2_2 vss sg13_lv_nmos w=1.57u l=0.13u ng=1 as=0.5338p ad=0.5338p ps=3.82u pd=3.82u
xd2t2 middle2_2 trim2 bottom2 vss sg13_lv_nmos w=3.14u l=0.13u ng=1 as=1.0676p ad=1.0676p ps=6.96u pd=6.96u
xh2t2 vrefl trim2_b middle2_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t2 top trim2_b bottom2_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t2 top trim2 bottom2_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t3 top bottom2_3 cap_cmim w=13.164u l=13.164u
xs2t3 bottom2_3 trim3 middle2_3 vss sg13_lv_nmos w=3.14u l=0.13u ng=1 as=1.0676p ad=1.0676p ps=6.96u pd=6.96u
xd2t3 middle2_3 trim3 bottom2 vss sg13_lv_nmos w=6.29u l=0.13u ng=1 as=2.1386p ad=2.1386p ps=13.26u pd=13.26u
xh2t3 vrefl trim3_b middle2_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t3 top trim3_b bottom2_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t3 top trim3 bottom2_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t4 top bottom2_4 cap_cmim w=18.639u l=18.639u
xs2t4 bottom2_4 trim4 middle2_4 vss sg13_lv_nmos w=6.29u l=0.13u ng=1 as=2.1386p ad=2.1386p ps=13.26u pd=13.26u
xd2t4 middle2_4 trim4 bottom2 vss sg13_lv_nmos w=12.58u l=0.13u ng=1 as=4.2772p ad=4.2772p ps=25.84u pd=25.84u
xh2t4 vrefl trim4_b middle2_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t4 top trim4_b bottom2_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t4 top trim4 bottom2_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment of 8 cs, its trim switched through the segment switch
xc3 top bottom3 cap_cmim w=72.163u l=72.163u
xs3 bottom3 en3 middle3 vss sg13_lv_nmos w=93.5u l=0.13u ng=1 as=31.79p ad=31.79p ps=187.68u pd=187.68u
xd3 middle3 en3 vss vss sg13_lv_nmos w=187u l=0.13u ng=1 as=63.58p ad=63.58p ps=374.68u pd=374.68u
xh3 vrefl en3_b middle3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3 top en3_b bottom3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3 top en3 bottom3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t0 top bottom3_0 cap_cmim w=6.744u l=6.744u
xs3t0 bottom3_0 trim0 middle3_0 vss sg13_lv_nmos w=0.83u l=0.13u ng=1 as=0.2822p ad=0.2822p ps=2.34u pd=2.34u
xd3t0 middle3_0 trim0 bottom3 vss sg13_lv_nmos w=1.66u l=0.13u ng=1 as=0.5644p ad=0.5644p ps=4u pd=4u
xh3t0 vrefl trim0_b middle3_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t0 top trim0_b bottom3_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t0 top trim0 bottom3_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t1 top bottom3_1 cap_cmim w=9.560u l=9.560u
xs3t1 bottom3_1 trim1 middle3_1 vss sg13_lv_nmos w=1.66u l=0.13u ng=1 as=0.5644p ad=0.5644p ps=4u pd=4u
xd3t1 middle3_1 trim1 bottom3 vss sg13_lv_nmos w=3.33u l=0.13u ng=1 as=1.1322p ad=1.1322p ps=7.34u pd=7.34u
xh3t1 vrefl trim1_b middle3_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t1 top trim1_b bottom3_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t1 top trim1 bottom3_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t2 top bottom3_2 cap_cmim w=13.542u l=13.542u
xs3t2 bottom3_2 trim2 middle3_2 vss sg13_lv_nmos w=3.33u l=0.13u ng=1 as=1.1322p ad=1.1322p ps=7.34u pd=7.34u
xd3t2 middle3_2 trim2 bottom3 vss sg13_lv_nmos w=6.65u l=0.13u ng=1 as=2.261p ad=2.261p ps=13.98u pd=13.98u
xh3t2 vrefl trim2_b middle3_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t2 top trim2_b bottom3_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t2 top trim2 bottom3_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t3 top bottom3_3 cap_cmim w=19.173u l=19.173u
xs3t3 bottom3_3 trim3 middle3_3 vss sg13_lv_nmos w=6.65u l=0.13u ng=1 as=2.261p ad=2.261p ps=13.98u pd=13.98u
xd3t3 middle3_3 trim3 bottom3 vss sg13_lv_nmos w=13.31u l=0.13u ng=1 as=4.5254p ad=4.5254p ps=27.3u pd=27.3u
xh3t3 vrefl trim3_b middle3_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t3 top trim3_b bottom3_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t3 top trim3 bottom3_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t4 top bottom3_4 cap_cmim w=27.136u l=27.136u
xs3t4 bottom3_4 trim4 middle3_4 vss sg13_lv_nmos w=13.31u l=0.13u ng=1 as=4.5254p ad=4.5254p ps=27.3u pd=27.3u
xd3t4 middle3_4 trim4 bottom3 vss sg13_lv_nmos w=26.61u l=0.13u ng=1 as=9.0474p ad=9.0474p ps=53.9u pd=53.9u
xh3t4 vrefl trim4_b middle3_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t4 top trim4_b bottom3_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t4 top trim4 bottom3_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends
