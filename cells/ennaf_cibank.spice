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

* always-on segment, 4 cs
xc1 top vss cap_cmim w={(-0.16+sqrt(0.0256+6*(3520-creduce*1e15)))/3*1u} l={(-0.16+sqrt(0.0256+6*(3520-creduce*1e15)))/3*1u}
xc1t0 top bottom1_0 cap_cmim w=4.419u l=4.419u
xs1t0 bottom1_0 trim0 middle1_0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xd1t0 middle1_0 trim0 vss vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xh1t0 vrefl trim0_b middle1_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t0 top trim0_b bottom1_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t0 top trim0 bottom1_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t1 top bottom1_1 cap_cmim w=6.271u l=6.271u
xs1t1 bottom1_1 trim1 middle1_1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xd1t1 middle1_1 trim1 vss vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
xh1t1 vrefl trim1_b middle1_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t1 top trim1_b bottom1_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t1 top trim1 bottom1_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t2 top bottom1_2 cap_cmim w=8.891u l=8.891u
xs1t2 bottom1_2 trim2 middle1_2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
xd1t2 middle1_2 trim2 vss vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
xh1t2 vrefl trim2_b middle1_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t2 top trim2_b bottom1_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t2 top trim2 bottom1_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t3 top bottom1_3 cap_cmim w=12.596u l=12.596u
xs1t3 bottom1_3 trim3 middle1_3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
xd1t3 middle1_3 trim3 vss vss sg13_lv_nmos w=5.76u l=0.13u ng=1 as=1.9584p ad=1.9584p ps=12.2u pd=12.2u
xh1t3 vrefl trim3_b middle1_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t3 top trim3_b bottom1_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t3 top trim3 bottom1_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1t4 top bottom1_4 cap_cmim w=17.835u l=17.835u
xs1t4 bottom1_4 trim4 middle1_4 vss sg13_lv_nmos w=5.76u l=0.13u ng=1 as=1.9584p ad=1.9584p ps=12.2u pd=12.2u
xd1t4 middle1_4 trim4 vss vss sg13_lv_nmos w=11.52u l=0.13u ng=1 as=3.9168p ad=3.9168p ps=23.72u pd=23.72u
xh1t4 vrefl trim4_b middle1_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1t4 top trim4_b bottom1_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1t4 top trim4 bottom1_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment of 4 cs, its trim switched through the segment switch
xc2 top bottom2 cap_cmim w=48.389u l=48.389u
xs2 bottom2 en2 middle2 vss sg13_lv_nmos w=42u l=0.13u ng=1 as=14.28p ad=14.28p ps=84.68u pd=84.68u
xd2 middle2 en2 vss vss sg13_lv_nmos w=84u l=0.13u ng=1 as=28.56p ad=28.56p ps=168.68u pd=168.68u
xh2 vrefl en2_b middle2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2 top en2_b bottom2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2 top en2 bottom2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t0 top bottom2_0 cap_cmim w=4.419u l=4.419u
xs2t0 bottom2_0 trim0 middle2_0 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xd2t0 middle2_0 trim0 bottom2 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xh2t0 vrefl trim0_b middle2_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t0 top trim0_b bottom2_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t0 top trim0 bottom2_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t1 top bottom2_1 cap_cmim w=6.271u l=6.271u
xs2t1 bottom2_1 trim1 middle2_1 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xd2t1 middle2_1 trim1 bottom2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
xh2t1 vrefl trim1_b middle2_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t1 top trim1_b bottom2_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t1 top trim1 bottom2_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t2 top bottom2_2 cap_cmim w=8.891u l=8.891u
xs2t2 bottom2_2 trim2 middle2_2 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
xd2t2 middle2_2 trim2 bottom2 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
xh2t2 vrefl trim2_b middle2_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t2 top trim2_b bottom2_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t2 top trim2 bottom2_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t3 top bottom2_3 cap_cmim w=12.596u l=12.596u
xs2t3 bottom2_3 trim3 middle2_3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
xd2t3 middle2_3 trim3 bottom2 vss sg13_lv_nmos w=5.76u l=0.13u ng=1 as=1.9584p ad=1.9584p ps=12.2u pd=12.2u
xh2t3 vrefl trim3_b middle2_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t3 top trim3_b bottom2_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t3 top trim3 bottom2_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2t4 top bottom2_4 cap_cmim w=17.835u l=17.835u
xs2t4 bottom2_4 trim4 middle2_4 vss sg13_lv_nmos w=5.76u l=0.13u ng=1 as=1.9584p ad=1.9584p ps=12.2u pd=12.2u
xd2t4 middle2_4 trim4 bottom2 vss sg13_lv_nmos w=11.52u l=0.13u ng=1 as=3.9168p ad=3.9168p ps=23.72u pd=23.72u
xh2t4 vrefl trim4_b middle2_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2t4 top trim4_b bottom2_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2t4 top trim4 bottom2_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment of 8 cs, its trim switched through the segment switch
xc3 top bottom3 cap_cmim w=68.455u l=68.455u
xs3 bottom3 en3 middle3 vss sg13_lv_nmos w=84u l=0.13u ng=1 as=28.56p ad=28.56p ps=168.68u pd=168.68u
xd3 middle3 en3 vss vss sg13_lv_nmos w=168u l=0.13u ng=1 as=57.12p ad=57.12p ps=336.68u pd=336.68u
xh3 vrefl en3_b middle3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3 top en3_b bottom3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3 top en3 bottom3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t0 top bottom3_0 cap_cmim w=6.271u l=6.271u
xs3t0 bottom3_0 trim0 middle3_0 vss sg13_lv_nmos w=0.72u l=0.13u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
xd3t0 middle3_0 trim0 bottom3 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
xh3t0 vrefl trim0_b middle3_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t0 top trim0_b bottom3_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t0 top trim0 bottom3_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t1 top bottom3_1 cap_cmim w=8.891u l=8.891u
xs3t1 bottom3_1 trim1 middle3_1 vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.4896p ad=0.4896p ps=3.56u pd=3.56u
xd3t1 middle3_1 trim1 bottom3 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
xh3t1 vrefl trim1_b middle3_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t1 top trim1_b bottom3_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t1 top trim1 bottom3_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t2 top bottom3_2 cap_cmim w=12.596u l=12.596u
xs3t2 bottom3_2 trim2 middle3_2 vss sg13_lv_nmos w=2.88u l=0.13u ng=1 as=0.9792p ad=0.9792p ps=6.44u pd=6.44u
xd3t2 middle3_2 trim2 bottom3 vss sg13_lv_nmos w=5.76u l=0.13u ng=1 as=1.9584p ad=1.9584p ps=12.2u pd=12.2u
xh3t2 vrefl trim2_b middle3_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t2 top trim2_b bottom3_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t2 top trim2 bottom3_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t3 top bottom3_3 cap_cmim w=17.835u l=17.835u
xs3t3 bottom3_3 trim3 middle3_3 vss sg13_lv_nmos w=5.76u l=0.13u ng=1 as=1.9584p ad=1.9584p ps=12.2u pd=12.2u
xd3t3 middle3_3 trim3 bottom3 vss sg13_lv_nmos w=11.52u l=0.13u ng=1 as=3.9168p ad=3.9168p ps=23.72u pd=23.72u
xh3t3 vrefl trim3_b middle3_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t3 top trim3_b bottom3_3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t3 top trim3 bottom3_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc3t4 top bottom3_4 cap_cmim w=25.245u l=25.245u
xs3t4 bottom3_4 trim4 middle3_4 vss sg13_lv_nmos w=11.52u l=0.13u ng=1 as=3.9168p ad=3.9168p ps=23.72u pd=23.72u
xd3t4 middle3_4 trim4 bottom3 vss sg13_lv_nmos w=23.04u l=0.13u ng=1 as=7.8336p ad=7.8336p ps=46.76u pd=46.76u
xh3t4 vrefl trim4_b middle3_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3t4 top trim4_b bottom3_4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp3t4 top trim4 bottom3_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends
