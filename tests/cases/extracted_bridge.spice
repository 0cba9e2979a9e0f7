* bridge node with known wiring loads
.subckt ennaf_dac_core bus bridge plate_lsb3 plate_msb3 vss
C0 bridge vss 10f
C1 plate_msb3 bridge 2.5e-15
C2 bridge bus 0.2f
C3 bus bridge 0.0001p
C4 bridge plate_lsb3 5f
C5 bus vss 40f
.ends
