* cascoded stand-in for the loop-broken rewrite: P0's cascode P0C has its drain on PG
.subckt bandgap VDD VSS VREF
XP0_0 H0 PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP0_1 H0 PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP0C_0 PG PC H0 VDD sg13_hv_pmos w=8u l=2u ng=1
XP0C_1 PG PC H0 VDD sg13_hv_pmos w=8u l=2u ng=1
XP1_0 HA PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP1C_0 A PC HA VDD sg13_hv_pmos w=8u l=2u ng=1
XP2_0 HB PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP2C_0 B PC HB VDD sg13_hv_pmos w=8u l=2u ng=1
XP3_0 HC PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP3C_0 VREF PC HC VDD sg13_hv_pmos w=8u l=2u ng=1
XP4_0 HT PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP4C_0 TAIL PC HT VDD sg13_hv_pmos w=8u l=2u ng=1
XPB_0 PC PC VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1
XN2_0 PG O1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XS1_0 X VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1
XS2_0 X A VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
.ends bandgap
