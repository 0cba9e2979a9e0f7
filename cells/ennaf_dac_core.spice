.subckt ennaf_dac_core dmb0 dmb1 dmb2 dmb3 dmb4 dmb5 dmb6 dmb7 dmb8 dmb9 dmb10 dmb11 dmb12 dmb13
+ dmb14 dmb15 dmb16 dmb17 dmb18 dmb19 dmb20 dmb21 dmb22 dmb23 dmb24 dmb25 dmb26 dmb27 dmb28 dmb29
+ dmb30 dlb0 dlb1 dlb2 dlb3 dlb4 phi1e_b bus vrefh vrefl vdd vss

* unit drivers
* sized for 10-90% plate edges of 1.2 ns at ff 85 C and 2.1 ns at ss -20 C into one unit, which
* holds the kick on the precharged bus and bridge near 50 mV. The lsb drivers are scaled by weight.
xpm0 plate_msb0 dmb0 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm0 plate_msb0 dmb0 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm1 plate_msb1 dmb1 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm1 plate_msb1 dmb1 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm2 plate_msb2 dmb2 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm2 plate_msb2 dmb2 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm3 plate_msb3 dmb3 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm3 plate_msb3 dmb3 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm4 plate_msb4 dmb4 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm4 plate_msb4 dmb4 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm5 plate_msb5 dmb5 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm5 plate_msb5 dmb5 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm6 plate_msb6 dmb6 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm6 plate_msb6 dmb6 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm7 plate_msb7 dmb7 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm7 plate_msb7 dmb7 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm8 plate_msb8 dmb8 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm8 plate_msb8 dmb8 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm9 plate_msb9 dmb9 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm9 plate_msb9 dmb9 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm10 plate_msb10 dmb10 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm10 plate_msb10 dmb10 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm11 plate_msb11 dmb11 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm11 plate_msb11 dmb11 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm12 plate_msb12 dmb12 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm12 plate_msb12 dmb12 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm13 plate_msb13 dmb13 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm13 plate_msb13 dmb13 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm14 plate_msb14 dmb14 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm14 plate_msb14 dmb14 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm15 plate_msb15 dmb15 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm15 plate_msb15 dmb15 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm16 plate_msb16 dmb16 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm16 plate_msb16 dmb16 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm17 plate_msb17 dmb17 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm17 plate_msb17 dmb17 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm18 plate_msb18 dmb18 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm18 plate_msb18 dmb18 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm19 plate_msb19 dmb19 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm19 plate_msb19 dmb19 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm20 plate_msb20 dmb20 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm20 plate_msb20 dmb20 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm21 plate_msb21 dmb21 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm21 plate_msb21 dmb21 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm22 plate_msb22 dmb22 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm22 plate_msb22 dmb22 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm23 plate_msb23 dmb23 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm23 plate_msb23 dmb23 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm24 plate_msb24 dmb24 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm24 plate_msb24 dmb24 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm25 plate_msb25 dmb25 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm25 plate_msb25 dmb25 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm26 plate_msb26 dmb26 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm26 plate_msb26 dmb26 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm27 plate_msb27 dmb27 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm27 plate_msb27 dmb27 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm28 plate_msb28 dmb28 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm28 plate_msb28 dmb28 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm29 plate_msb29 dmb29 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm29 plate_msb29 dmb29 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm30 plate_msb30 dmb30 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnm30 plate_msb30 dmb30 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpl0 plate_lsb0 dlb0 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xnl0 plate_lsb0 dlb0 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpl1 plate_lsb1 dlb1 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=2
xnl1 plate_lsb1 dlb1 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
xpl2 plate_lsb2 dlb2 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=4
xnl2 plate_lsb2 dlb2 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
xpl3 plate_lsb3 dlb3 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
xnl3 plate_lsb3 dlb3 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
xpl4 plate_lsb4 dlb4 vrefh vdd sg13_lv_pmos w=0.2u l=0.16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=16
xnl4 plate_lsb4 dlb4 vrefl vss sg13_lv_nmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16

* msb units
* one instance each, never m, so that every unit draws its own mismatch
xcm0 bus plate_msb0 cap_cmim w=4.4u l=4.4u
xcm1 bus plate_msb1 cap_cmim w=4.4u l=4.4u
xcm2 bus plate_msb2 cap_cmim w=4.4u l=4.4u
xcm3 bus plate_msb3 cap_cmim w=4.4u l=4.4u
xcm4 bus plate_msb4 cap_cmim w=4.4u l=4.4u
xcm5 bus plate_msb5 cap_cmim w=4.4u l=4.4u
xcm6 bus plate_msb6 cap_cmim w=4.4u l=4.4u
xcm7 bus plate_msb7 cap_cmim w=4.4u l=4.4u
xcm8 bus plate_msb8 cap_cmim w=4.4u l=4.4u
xcm9 bus plate_msb9 cap_cmim w=4.4u l=4.4u
xcm10 bus plate_msb10 cap_cmim w=4.4u l=4.4u
xcm11 bus plate_msb11 cap_cmim w=4.4u l=4.4u
xcm12 bus plate_msb12 cap_cmim w=4.4u l=4.4u
xcm13 bus plate_msb13 cap_cmim w=4.4u l=4.4u
xcm14 bus plate_msb14 cap_cmim w=4.4u l=4.4u
xcm15 bus plate_msb15 cap_cmim w=4.4u l=4.4u
xcm16 bus plate_msb16 cap_cmim w=4.4u l=4.4u
xcm17 bus plate_msb17 cap_cmim w=4.4u l=4.4u
xcm18 bus plate_msb18 cap_cmim w=4.4u l=4.4u
xcm19 bus plate_msb19 cap_cmim w=4.4u l=4.4u
xcm20 bus plate_msb20 cap_cmim w=4.4u l=4.4u
xcm21 bus plate_msb21 cap_cmim w=4.4u l=4.4u
xcm22 bus plate_msb22 cap_cmim w=4.4u l=4.4u
xcm23 bus plate_msb23 cap_cmim w=4.4u l=4.4u
xcm24 bus plate_msb24 cap_cmim w=4.4u l=4.4u
xcm25 bus plate_msb25 cap_cmim w=4.4u l=4.4u
xcm26 bus plate_msb26 cap_cmim w=4.4u l=4.4u
xcm27 bus plate_msb27 cap_cmim w=4.4u l=4.4u
xcm28 bus plate_msb28 cap_cmim w=4.4u l=4.4u
xcm29 bus plate_msb29 cap_cmim w=4.4u l=4.4u
xcm30 bus plate_msb30 cap_cmim w=4.4u l=4.4u

* lsb units
xcl0_0 bridge plate_lsb0 cap_cmim w=4.4u l=4.4u
xcl1_0 bridge plate_lsb1 cap_cmim w=4.4u l=4.4u
xcl1_1 bridge plate_lsb1 cap_cmim w=4.4u l=4.4u
xcl2_0 bridge plate_lsb2 cap_cmim w=4.4u l=4.4u
xcl2_1 bridge plate_lsb2 cap_cmim w=4.4u l=4.4u
xcl2_2 bridge plate_lsb2 cap_cmim w=4.4u l=4.4u
xcl2_3 bridge plate_lsb2 cap_cmim w=4.4u l=4.4u
xcl3_0 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl3_1 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl3_2 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl3_3 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl3_4 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl3_5 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl3_6 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl3_7 bridge plate_lsb3 cap_cmim w=4.4u l=4.4u
xcl4_0 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_1 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_2 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_3 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_4 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_5 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_6 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_7 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_8 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_9 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_10 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_11 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_12 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_13 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_14 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u
xcl4_15 bridge plate_lsb4 cap_cmim w=4.4u l=4.4u

* bridge
* Sized on the extracted core for a mean DNL of zero over the msb transitions at typical. It covers
* the wiring of the bridge node, the 14.3 fF that the bridge precharge switch adds inside its model,
* and what coupling between plates leaves at the end of phase 1. The bottom plate is on the bridge,
* where coupling to the plates beside it weighs 32 times less than on the bus.
xcb bus bridge cap_cmim w=4.4u l=4.42u

* precharge gate drive
xgatein phi1e phi1e_b vdd vss sg13g2_inv_1
xgatedrive precharge_b phi1e vdd vss sg13g2_inv_2

* injection compensation
* The bus switch leaves about 12 fC of channel charge on the bus as it opens. The 10.7 fF capacitor
* takes it back with a falling edge three gate delays after the switch is off.
xcompdelay1 compensate_1 precharge_b vdd vss sg13g2_inv_1
xcompdelay2 compensate_2 compensate_1 vdd vss sg13g2_inv_1
xcompdrive phi1e_late compensate_2 vdd vss sg13g2_inv_1
xcompensate bus phi1e_late cap_cmim w=2.62u l=2.62u

* precharge to vrefh
* 8 fingers of 3.5 um with the drain inside, 108 ohm at ss -20 C, 1.14 V
xprebus bus precharge_b vrefh vdd sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
xprebridge bridge precharge_b vrefh vdd sg13_lv_pmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
.ends ennaf_dac_core
