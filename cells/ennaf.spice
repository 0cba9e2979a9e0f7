.subckt ennaf vdd vss vrefh vrefl vmid clk msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10
+ msb11 msb12 msb13 msb14 msb15 msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26
+ msb27 msb28 msb29 msb30 lsb0 lsb1 lsb2 lsb3 lsb4 ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 cal
+ calhigh cireset compare sample decision out

* phases
xphases clk phi1e phi1e_b phi1 phi2 phi2_b phi3 phi3_b phi4 phi4_b sample vdd vss ennaf_phases

* dac
xlogic msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15 msb16
+ msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 lsb0 lsb1 lsb2
+ lsb3 lsb4 cal calhigh phi1 dmb0 dmb1 dmb2 dmb3 dmb4 dmb5 dmb6 dmb7 dmb8 dmb9 dmb10 dmb11 dmb12
+ dmb13 dmb14 dmb15 dmb16 dmb17 dmb18 dmb19 dmb20 dmb21 dmb22 dmb23 dmb24 dmb25 dmb26 dmb27 dmb28
+ dmb29 dmb30 dlb0 dlb1 dlb2 dlb3 dlb4 vdd vss ennaf_dac_logic
xcore dmb0 dmb1 dmb2 dmb3 dmb4 dmb5 dmb6 dmb7 dmb8 dmb9 dmb10 dmb11 dmb12 dmb13 dmb14 dmb15 dmb16
+ dmb17 dmb18 dmb19 dmb20 dmb21 dmb22 dmb23 dmb24 dmb25 dmb26 dmb27 dmb28 dmb29 dmb30 dlb0 dlb1 dlb2
+ dlb3 dlb4 phi1e_b bus vrefh vrefl vdd vss ennaf_dac_core

* sharing network and integrating capacitors
xshare bus ci1 ci2 out phi1e phi2 phi2_b phi3 phi3_b phi4 phi4_b cireset vrefl vdd vss ennaf_share
xci1 ci1 ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 vrefl vdd vss ennaf_cibank
xci2 ci2 ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 vrefl vdd vss ennaf_cibank
* ci3 is smaller by the 0.3 pF mixer input and the comparator
xci3 out ratio8 ratio16 trim0 trim1 trim2 trim3 trim4 vrefl vdd vss ennaf_cibank creduce=0.374p

* comparator
xcomparator out vmid phi1 compare decision vdd vss ennaf_comparator

* reference decoupling, 10 pF each
xdecouple_high vrefh vss cap_cmim w=81.6u l=81.6u
xdecouple_low vrefl vss cap_cmim w=81.6u l=81.6u

* estimated wire loads
cwire_ci1 ci1 vss 15f
cwire_ci2 ci2 vss 15f
cwire_out out vss 15f
cwire_phi1 phi1 vss 20f
cwire_phi1e_b phi1e_b vss 20f
cwire_phi2 phi2 vss 10f
cwire_phi3 phi3 vss 10f
cwire_phi4 phi4 vss 10f
.ends ennaf
