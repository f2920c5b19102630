* uncascoded stand-in for the loop-broken rewrite
.subckt bandgap VDD VSS VREF
XP0_0 PG PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP0_1 PG PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP1_0 A PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP1_1 A PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP2_0 B PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP3_0 VREF PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP4_0 TAIL PG VDD VDD sg13_hv_pmos
+ w=2u l=20u ng=1
XQ1_0 A A VSS VSS npn13G2 Nx=1
XMA_0 D1 A TAIL VDD sg13_hv_pmos w=40u l=8u ng=4
XMB_0 O1 B TAIL VDD sg13_hv_pmos w=40u l=8u ng=4
XN2_0 PG O1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XS1_0 X VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1
XS2_0 X A VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCS VDD PG cap_cmim w=20u l=20u
.ends bandgap
