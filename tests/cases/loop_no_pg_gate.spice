* mirror units on a gate line PB, so nothing is gated by PG
.subckt bandgap VDD VSS VREF
XP1_0 HA PB VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP3_0 HC PB VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XNCB_0 PG NCAS FB VSS sg13_hv_nmos w=4u l=4u ng=1
XLBC_0 PG PC LHB VDD sg13_hv_pmos w=4u l=4u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCS VDD PG cap_cmim w=40u l=40u
.ends bandgap
