* a bridge capacitance without a number
.subckt ennaf_dac_core bus bridge vss
C0 bridge vss tenf
.ends
