* mirror units on PG and the folded cascode's output stage, schematic names
.subckt bandgap VDD VSS VREF
XP1_0 HA PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP1_1 HA PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP1C_0 A PC HA VDD sg13_hv_pmos w=4u l=4u ng=1
XP3_0 HC PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP3C_0 VREF PC HC VDD sg13_hv_pmos w=4u l=4u ng=1
XP4_0 HT PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP5_0 NS PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP6_0 NCAS PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XMA_0 FB A TAIL TAIL sg13_hv_pmos w=80u l=16u ng=8
XNCB_0 PG NCAS FB VSS sg13_hv_nmos w=4u l=4u ng=1
XLBC_0 PG PC LHB VDD sg13_hv_pmos w=4u l=4u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCS VDD PG cap_cmim w=40u l=40u
.ends bandgap
