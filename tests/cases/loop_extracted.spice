* The cells of bench loop
* bandgap, extracted
.subckt bandgap VDD VSS VREF
X0 HA__1 PG__3 VDD__2 VDD__1 sg13_hv_pmos ad=3.04p pd=16.76u as=3.04p ps=16.76u w=8u l=20u pre_layout=0
M1 VDD__4 PG__5 HT__1 VDD__1 sg13_hv_pmos ad=3.04p pd=16.76u as=3.04p ps=16.76u w=8u l=20u pre_layout=0
X2 NS__1 PG__5 VDD__3 VDD__1 sg13_hv_pmos
+ ad=3.04p pd=16.76u as=3.04p ps=16.76u w=8u l=20u pre_layout=0
X3 PG__1 NCAS__1 FB__1 VSS__1 sg13_hv_nmos ad=1.52p pd=8.76u as=1.52p ps=8.76u w=4u l=4u pre_layout=0
M4 PG__2 PC__1 LHB__1 VDD__5 sg13_hv_pmos ad=1.52p pd=8.76u as=1.52p ps=8.76u w=4u l=4u pre_layout=0
X5 PG__2 X__1 VSS__2 VSS__1 sg13_hv_nmos ad=0.114p pd=1.36u as=0.114p ps=1.36u w=0.3u l=10u pre_layout=0
X6 VDD__6 PG__1 cap_cmim l=40u w=40u
X7 FB__2 A__1 TAIL__1 TAIL__2 sg13_hv_pmos ad=15.2p pd=83.8u as=15.2p ps=83.8u w=80u l=16u pre_layout=0
Rw1 PG__1 PG__2 12.4871
Rw2 PG__2 PG__3 40.0913
Rw3 PG__3 PG__5 33.0028
Cw1 VSS PG__3 1.24286e-14
Cw2 VSS PG__5 1.1e-14
.ends
