.subckt ennaf_phases clk phi1e phi1e_b phi1 phi2 phi2_b phi3 phi3_b phi4 phi4_b sample vdd vss

* clock and johnson counter
xclock clock clk vdd vss sg13g2_buf_2
xcount0 q0 q0_b clock q1_b vdd vdd vss sg13g2_dfrbp_1
xcount1 q1 q1_b clock q0 vdd vdd vss sg13g2_dfrbp_1
* q1 rises as the counter enters phase 3
xsample sample q1 vdd vss sg13g2_buf_1

* decode, each phase held off until the one before has ended
xdecode1 enable1 q0 q1 busy4 vdd vss sg13g2_nor3_1
xdecode2 enable2 q0_b q1 busy1 vdd vss sg13g2_nor3_1
xdecode3 enable3 q0_b q1_b busy2 vdd vss sg13g2_nor3_1
xdecode4 enable4 q0 q1_b busy3 vdd vss sg13g2_nor3_1

* precharge and phase 1
* phi1 is phi1e_b delayed, so the precharge closes first and opens first. The sd3 cell has
* long-channel stages and keeps phi1e ahead of phi1 by 0.45 to 0.7 ns over the corners.
xdrive1e phi1e enable1 vdd vss sg13g2_buf_2
* inv_8 for 150 fF of precharge gates and of phase 1 lines
xdrive1e_b phi1e_b phi1e vdd vss sg13g2_inv_8
xlead1 lead1 phi1e_b vdd vss sg13g2_dlygate4sd3_1
xdrive1 phi1 lead1 vdd vss sg13g2_inv_8

* select phases
* inv_2 gives 0.12 to 0.28 ns edges into 60 fF. The complement is driven from enable directly
* and leads the true output by one small stage, so both polarities overlap for at least 8.36 ns.
xinvert2 enable2_b enable2 vdd vss sg13g2_inv_1
xdrive2 phi2 enable2_b vdd vss sg13g2_inv_2
xdrive2_b phi2_b enable2 vdd vss sg13g2_inv_2
xinvert3 enable3_b enable3 vdd vss sg13g2_inv_1
xdrive3 phi3 enable3_b vdd vss sg13g2_inv_2
xdrive3_b phi3_b enable3 vdd vss sg13g2_inv_2
xinvert4 enable4_b enable4 vdd vss sg13g2_inv_1
xdrive4 phi4 enable4_b vdd vss sg13g2_inv_2
xdrive4_b phi4_b enable4 vdd vss sg13g2_inv_2

* non-overlap feedback
* each phase is sensed at the output that ends it last (phi1, or the true output of a select phase)
xdelay1 busy1 phi1 vdd vss sg13g2_dlygate4sd2_1
xdelay2 busy2 phi2 vdd vss sg13g2_dlygate4sd2_1
xdelay3 busy3 phi3 vdd vss sg13g2_dlygate4sd2_1
xdelay4 busy4 phi4 vdd vss sg13g2_dlygate4sd2_1

.ends
