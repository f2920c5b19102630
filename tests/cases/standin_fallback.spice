* Stand-in for the bandgap whose operating point only ngspice's transient fallback reaches: an
* exponential sink without junction limiting, with Newton cut short and gmin and source stepping
* switched off. The collector nodes sit at fixed levels.
.option itl1=5 gminsteps=0 srcsteps=0
.subckt bandgap VDD VSS VREF
R1 VDD VREF 1k
B1 VREF VSS I = 1e-15 * exp(v(VREF, VSS) * 40)
C1 VREF VSS 1p
Va A VSS 0.7
Vqb QB VSS 0.5
Vc C VSS 0.6
.ends bandgap
