* The cells of bench loop
* bandgap, extracted by Magic
.subckt bandgap VDD VSS VREF
X0 pg__label6xt4 pg__label6xt4 VDD__label7xt5 VDD__label7xt3 sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=20u pre_layout=0
X2 o1__label2xt3 pg__label6xt2 cap_cmim l=30u w=30u
X9 tail__label3xt3 b__label4xt2 o1__label2xt1 VDD__label7xt2 sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=8u pre_layout=0
X51 VSS__label12xt51 d1__label11xt5 o1__label2xt0 VSS__label12xt50 sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=32u pre_layout=0
X70 pg__label6xt3 o1__label2xt4 VSS__label12xt59 VSS__label12xt58 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X71 VSS__label12xt60 o1__label2xt5 pg__label6xt7 VSS__label12xt58 sg13_hv_nmos
+ ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X137 pg__label6xt1 x__label10xt2 VSS__label12xt53 VSS__label12xt52 sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=10u pre_layout=0
Rw4 o1 o1__label2xn1 50.5605
Rw8 o1__label2xn1 o1__label2xt4 83.3227
Rw9 o1__label2xn1 o1__label2xt5 71.4946
Cw494 VSS o1__label2xt4 1.24286e-14
Cw495 VSS o1__label2xt5 1.1e-14
.ends
