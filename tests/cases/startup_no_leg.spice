* stand-in whose units hang on a gate line other than PG
.subckt bandgap VDD VSS VREF
XP1_0 HA PB VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP2_0 HB PB VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP3_0 HC PB VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XNCB_0 PG NCAS FB VSS sg13_hv_nmos w=4u l=4u ng=1
XLBC_0 PG PC LHB VDD sg13_hv_pmos w=4u l=4u ng=1
XS1_0 X VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1
XS2_0 X A VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XS4_0 PC X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
.ends bandgap
