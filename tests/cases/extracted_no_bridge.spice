* an extraction with no bridge node
.subckt ennaf_dac_core bus vss
C0 bus vss 40f
.ends
