* Stand-in for the startup bench: VREF = 0.3 VDD, so it settles to 1 % of
* its operating point once the 10 us ramp passes 99 % of 3.3 V, at 9.9 us.
.subckt bandgap VDD VSS VREF
Bref VREF VSS V = 0.3 * V(VDD, VSS)
Va A VSS 0.7
Vqb QB VSS 0.5
Vc C VSS 0.6
.ends bandgap
