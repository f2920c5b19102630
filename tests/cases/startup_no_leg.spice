* stand-in whose legs hang on a gate line other than PG
.subckt bandgap VDD VSS VREF
XP0_0 PG PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP1_0 A PB VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP2_0 B PB VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP3_0 VREF PB VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XN2_0 PG O1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XS1_0 X VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1
XS2_0 X A VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
.ends bandgap
