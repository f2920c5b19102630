* Stand-in for the bandgap in the bench tests, with outputs known by hand:
* VREF = 1 V + 100 uV/K from 27 C + 10 mV/V from 3.3 V, IDD = 20 uA,
* and the collector nodes at fixed levels given by parameters.
.param va=0.7 vqb=0.5 vc=0.6
.subckt bandgap VDD VSS VREF
Bref VREF VSS V = 1 + 1e-4 * (temper - 27) + 0.01 * (V(VDD, VSS) - 3.3)
Idd VDD VSS 20u
Va A VSS {va}
Vqb QB VSS {vqb}
Vc C VSS {vc}
.ends bandgap
