* an NMOS gated by PG beside the mirror units
.subckt bandgap VDD VSS VREF
XP1_0 HA PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XP3_0 HC PG VDD VDD sg13_hv_pmos w=8u l=20u ng=1
XN9_0 Y PG VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XNCB_0 PG NCAS FB VSS sg13_hv_nmos w=4u l=4u ng=1
XCS VDD PG cap_cmim w=40u l=40u
.ends bandgap
