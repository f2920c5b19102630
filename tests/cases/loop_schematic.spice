* two second-stage units on O1, schematic names
.subckt bandgap VDD VSS VREF
XP0_0 PG PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XP3_0 VREF PG VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMB_0 O1 B TAIL VDD sg13_hv_pmos w=40u l=8u ng=4
XNA_0 D1 D1 VSS VSS sg13_hv_nmos w=8u l=32u ng=2
XNB_0 O1 D1 VSS VSS sg13_hv_nmos w=8u l=32u ng=2
XN2_0 PG O1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XN2_1 PG O1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XCM O1 PG cap_cmim w=30u l=30u
.ends bandgap
