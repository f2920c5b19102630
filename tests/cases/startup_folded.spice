* folded-cascode stand-in for the loop-broken rewrite: every unit on PG, the amplifier's output on PG
.subckt bandgap VDD VSS VREF
XP1_0 HA PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP1_1 HA PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP1C_0 A PC HA VDD sg13_hv_pmos w=4u l=4u ng=1
XP1C_1 A PC HA VDD sg13_hv_pmos w=4u l=4u ng=1
XP2_0 HB PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP2C_0 B PC HB VDD sg13_hv_pmos w=4u l=4u ng=1
XP3_0 HC PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP3C_0 VREF PC HC VDD sg13_hv_pmos w=4u l=4u ng=1
XP4_0 HT PG VDD VDD sg13_hv_pmos
+ w=8u l=20u ng=1
XP4C_0 TAIL PC HT VDD sg13_hv_pmos w=4u l=4u ng=1
XP5_0 NS PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XN5_0 NS NS VSS VSS sg13_hv_nmos w=8u l=40u ng=1
XP6_0 NCAS PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XNK_0 NCAS NCAS VSS VSS sg13_hv_nmos w=1u l=20u ng=1
XNC_0 PC NS VSS VSS sg13_hv_nmos w=8u l=40u ng=1
XPD_0 PC PC VDD VDD sg13_hv_pmos w=1u l=20u ng=1
XQ1_0 A A VSS VSS npn13G2 Nx=1
XMB_0 FA B TAIL TAIL sg13_hv_pmos w=80u l=16u ng=8
XMA_0 FB A TAIL TAIL sg13_hv_pmos w=80u l=16u ng=8
XNCB_0 PG NCAS FB VSS sg13_hv_nmos w=4u l=4u ng=1
XLBC_0 PG PC LHB VDD sg13_hv_pmos w=4u l=4u ng=1
XS1_0 X VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1
XS2_0 X A VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XS4_0 PC X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCS VDD PG cap_cmim w=40u l=40u
.ends bandgap
