* an NMOS on O1 whose channel does not reach PG
.subckt bandgap VDD VSS VREF
XN2_0 PG O1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XN3_0 X O1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1
.ends bandgap
