* two-pole loop of ideal transconductors for the loop bench, T0 = 2000
* The mirror units keep the kit's PMOS name, so that the bench finds their gates on PG. Each
* unit is 0.5 mS with 0.25 nF of gate capacitance, which loads PG and so tells the double
* injection apart from a voltage ratio.
.subckt sg13_hv_pmos d g s b
Gm s d s g 0.5m
Cg g s 0.25n
.ends sg13_hv_pmos

.subckt bandgap VDD VSS VREF
XP1_0 A PG VDD VDD sg13_hv_pmos
XP1_1 A PG VDD VDD sg13_hv_pmos
Rleg A VSS 20k
Cleg A VSS 20p
Gamp VSS PG A VSS 100u
Ramp PG VSS 1Meg
Camp PG VSS 1n
Rtop VDD VREF 2k
Rbottom VREF VSS 1k
.ends bandgap
