* Stand-in whose VREF lies 0.5 V above VDD at 0 V, which no DC path of a real cell can give
.subckt bandgap VDD VSS VREF
Bref VREF VSS V = 0.5 + 0.3 * V(VDD, VSS)
Va A VSS 0.7
Vqb QB VSS 0.5
Vc C VSS 0.6
.ends bandgap
