* two-pole loop of ideal transconductors for the loop bench, T0 = 2000
* The second stage keeps the kit's NMOS name, so that the bench finds its gates. Each unit is
* 0.5 mS with 0.25 nF of gate capacitance, which loads O1 and so tells the double injection
* apart from a voltage ratio.
.subckt sg13_hv_nmos d g s b
Gm d s g s 0.5m
Cg g s 0.25n
.ends sg13_hv_nmos

.subckt bandgap VDD VSS VREF
Gfirst VSS O1 PG VSS 100u
Rfirst O1 VSS 1Meg
Cfirst O1 VSS 1n
XN2_0 PG O1 VSS VSS sg13_hv_nmos
XN2_1 PG O1 VSS VSS sg13_hv_nmos
Rsecond PG VSS 20k
Csecond PG VSS 20p
Rtop VDD VREF 2k
Rbottom VREF VSS 1k
.ends bandgap
