# Equations and characterisation

The sizing tool does not take device constants from the kit's model cards. It sweeps the kit's
devices itself (`bin/cabin characterise`), fits the bandgap equations of "Silicon-Germanium
Devices and Circuits for High Temperature Applications" (section 4.2, eq. (7) and (8)) to the
sweeps, and predicts VREF(T) of a design at any corner from those fits (`bin/cabin predict`).
`bin/cabin size` then sizes N, K, M1 to M3, R1, R2 and the bypass branch from that
prediction. The figures on this page are from the `make test` run of the commit that last
changed them, on 8 cores, unless a row names another run.

## Sweeps

Every sweep is an ngspice run of its own under `build/run/`, with the kit's `.spiceinit`,
PDK=ihp-sg13g2, one thread and fixed seeds. The tables go to `build/char/` as CSV.

| Table | Devices and corners | Sweep |
|---|---|---|
| `hbt_<corner>.csv` | one diode-connected npn13G2 (Nx = 1) for each of 14 currents, 1.25 nA to 10.24 uA in steps of two, at hbt typ, bcs and wcs | `.dc temp -40 125 1`: VBE, IC, IB, substrate current, thermal node |
| `resistor_<corner>.csv` | rppd and rhigh units of 0.5 um by 20 um and 1 um by 15.5 um, at res typ, bcs and wcs | `.dc temp -40 125 1`, 0.1 V across each |
| `matching.csv` | one npn13G2 at 100 nA and one rppd unit of each size, mismatch sections on | `.op` at 27 C for each of seeds 1 to 300 |
| `bypass_npn_<corner>.csv` | npn13G2 as a split bypass, at hbt typ, bcs and wcs | VBE 0.1 V to 0.65 V, VCE 0.2 V to 1.2 V, every 5 C |
| `bypass_nmos_<corner>.csv` | sg13_hv_nmos of 10/1 um as a split bypass, at mos tt, ss, ff, sf and fs | VGS 0 V to 0.8 V, VDS 0.2 V to 1.2 V, VSB 0.3 V to 0.8 V, every 5 C |
| `mos_<device>_<corner>.csv` | sg13_hv_nmos and sg13_hv_pmos, W 10 um and L 0.5, 1, 2, 4, 8, 16, 20 and 32 um, bulk on source, at mos tt, ss and ff | VGS (VSG) 0 V to 3.3 V in 10 mV, VDS (VSD) 0.3, 0.6, 1.2 and 2.0 V, at -40, 27 and 125 C |
| `mos_matching.csv` | pairs of each hv device at 2/2, 4/16 and 10/40 um, mos_tt_mismatch | two `.op` at 27 C for each of seeds 1 to 300 |

The current grid reaches below 5 nA because Q2 of the starting design runs at 4.9 nA an
instance at -40 C. A trial prediction on a grid from 5 nA, which held VBE at the lowest sweep
below it, put 1.35 mV of error on the cold end. The prediction now refuses any current outside
the sweeps.

The VBE sweep of the bypass HBT has temperature as its inner sweep. With VBE inner, ngspice
lost convergence at VCE of 1 V and above on the step from the top of one VBE sweep to the
bottom of the next.

## Fits

Eq. (7) is fitted at each current and hbt corner by linear least squares in VG(Tr), eta and
VBE(Tr), with VG taken as constant and Tr = 27 C. The measured IC(T) of the sweep enters the
last term, so the substrate leakage and base current of the sweep do not bend the fit. Eq. (7)
in this form does not follow the kit's model exactly: the fitted VG(Tr) of 0.97 V to 0.985 V
and eta of 3.9 to 4.9 are effective values of the equation, not the model's EA of 1.056 V and
XIS of 2.3.

| hbt | current | VG(Tr) (V) | eta | VBE(Tr) (V) | residual rms / max (uV) |
|---|---|---|---|---|---|
| typ | 1.25 nA | 0.9706 | 4.890 | 0.4884 | 45.3 / 143.7 |
| typ | 5 nA | 0.9731 | 4.720 | 0.5251 | 37.9 / 101.9 |
| typ | 320 nA | 0.9793 | 4.264 | 0.6352 | 30.4 / 80.0 |
| typ | 10.24 uA | 0.9847 | 3.883 | 0.7272 | 25.5 / 67.1 |
| bcs | 5 nA | 0.9728 | 4.744 | 0.5190 | 38.2 / 102.3 |
| wcs | 5 nA | 0.9735 | 4.688 | 0.5330 | 37.6 / 101.3 |

Eq. (8) is fitted with one emission coefficient n for each pair of sweeps at the ratio N K = 64
of the starting design, over the whole temperature range. A single n leaves about 0.9 mV rms
(1.7 mV at worst) of 109 mV to 143 mV, because the effective n of these sweeps changes with
temperature. The prediction therefore does not use a single n. Between two sweeps it takes
VBE linear in ln(IC) at each temperature, which is eq. (8) with the local n of the two curves.

| hbt | pair | n | residual rms / max (mV) |
|---|---|---|---|
| typ | 5 nA to 320 nA | 1.0283 | 0.904 / 1.672 |
| bcs | 5 nA to 320 nA | 1.0283 | 0.905 / 1.672 |
| wcs | 5 nA to 320 nA | 1.0283 | 0.904 / 1.672 |

R(T) of each unit is fitted as R(Tr)(1 + tc1 dT + tc2 dT^2). The rppd unit of 1 um by
15.5 um is 4052 ohm at typ (3654 ohm at bcs, 4450 ohm at wcs) with tc1 of 151 ppm/K. The
residuals are below 1e-8 of R.

## Leakage, beta and mismatch

| Figure | typ | bcs | wcs |
|---|---|---|---|
| substrate leakage of one instance, 27 C / 125 C | 0.49 pA / 85.0 pA | 0.48 pA / 85.0 pA | 0.50 pA / 85.0 pA |
| beta at 640 nA, -40 C / 27 C / 125 C | 1177 / 662 / 425 | 2142 / 1206 / 777 | 672 / 377 / 241 |

The leakage is the same at every hbt corner, since the kit gives it no corner factor. The
per-instance VBE sigma over 300 seeds is 2.70 mV, with a standard error of 0.11 mV. The rppd
unit sigma is 0.640 % (standard error 0.026 %) for 0.5 um by 20 um and 0.448 % (0.018 %) for
1 um by 15.5 um.

## MOS gm/ID and matching

The MOS tables give ID, gm, gds and Cgg of each length against VGS, with gm/ID, gds/ID and the
densities per um of width. The pFET is swept with its source at ground, so every figure of it
is a magnitude. gm, gds and Cgg are the operating-point values of the PSP instance inside the
kit's subcircuit. The tables start at VGS 0.3 V, because below that the off-state leakage sets
ID, and on the pFET it falls as VSG rises (gm stays negative up to 0.23 V at ff and -40 C).
gds keeps its sign. The nFET model gives a slightly negative gds (down to -35 nS) in strong
inversion at L 32 um and -40 C, at tt and ff.

`cabin::mos` reads a table once and interpolates it linearly in VGS and in VDS. A search by
gm/ID looks only above the gm/ID peak, and takes the lowest VGS there at which gm/ID comes
down to the value asked for. At L 8 um, VDS 0.6 V, 27 C and tt the tables give:

| VGS (V) | nFET gm/ID (1/V) | nFET ID/W (A/um) | nFET gds/ID (1/V) | pFET gm/ID (1/V) | pFET ID/W (A/um) | pFET gds/ID (1/V) |
|---|---|---|---|---|---|---|
| 0.8 | 7.758 | 3.024e-7 | 0.0185 | 10.28 | 4.558e-8 | 0.0042 |
| 1.0 | 4.793 | 1.015e-6 | 0.0174 | 5.496 | 2.025e-7 | 0.0052 |
| 1.2 | 3.390 | 2.268e-6 | 0.0301 | 3.609 | 4.914e-7 | 0.0076 |

The Pelgrom constants come from pairs of identical devices at each seed. Each pair is
diode-connected at a current where gm/ID is near 5 and then held at a VGS where gm/ID is near
2, both taken from the tt table at 27 C (the 40 um pair from the 32 um length, with the current
scaled by L). Both differences carry both mismatches, since dVGS = dVT - dbeta / (gm/ID) at the
fixed current and dID/ID = dbeta - (gm/ID) dVT at the fixed VGS. We solve the two equations
with each sample's own gm/ID. A_VT and A_beta are the least-squares slopes of the pair sigma
against 1/sqrt(WL), written to `mos.json`. Figures from one `bin/cabin characterise` run,
300 seeds:

| Device | A_VT (mV um) | A_beta (% um) | sigma dVT at 2/2, 4/16, 10/40 um (mV) | sigma dbeta (%) | gm/ID diode / fixed VGS (1/V) |
|---|---|---|---|---|---|
| sg13_hv_nmos | 9.97 | 0.984 | 4.97, 1.30, 0.518 | 0.487, 0.139, 0.0575 | 4.9 to 5.0 / 2.0 |
| sg13_hv_pmos | 6.65 | 0.852 | 3.31, 0.889, 0.349 | 0.420, 0.127, 0.0500 | 5.0 to 5.1 / 2.0 |

As a cross-check only, the kit's mismatch cards give delvto of 7 mV um (nFET) and 4.5 mV um
(pFET) for one device, which is 9.9 and 6.4 mV um for a pair. Their dW and dL terms of 3 nm do
not scale with area, so A_beta leans on the small pair.

## Prediction

For each temperature of the sweeps, the prediction solves the unit current I at which V(A) =
V(B), that is VBE1(K I / M1) = I R1 + VBE2(I / M2), and then VREF = I R2 + VBE3(I / M3). The
mirror and the amplifier are taken as ideal. Each instance's current is split into IC, IB
(from beta) and the substrate leakage, and VBE follows from IC. With a bypass branch in the
design, leg C is solved with the bypass device's swept I-V at the corner's own hbt or MOS
section and R2 at the corner's resistance, so the IS factor and the resistor corner of DR8
are carried. The bypass threshold is the lowest temperature from which the bypass carries 1 %
of leg C. Every device whose VBE leaves the kit's window (0.65 V to 0.96 V) is listed with the
points and temperatures where it does.

On the starting design the prediction against ngspice on the generated schematic, tc bench, is:

| Corner | VREF(27 C) predicted / simulated (V) | box predicted / simulated (mV) | TC predicted / simulated (ppm/C) |
|---|---|---|---|
| tt | 1.04510 / 1.04468 | 2.269 / 1.672 | 13.16 / 9.70 |
| slow_devices_fast_passives | 1.05584 / 1.05539 | 8.322 / 7.687 | 47.77 / 44.14 |
| fast_devices_slow_passives | 1.03648 / 1.03607 | 3.154 / 3.592 | 18.44 / 21.01 |

The bounds at tt are 1 % in VREF and a factor of 1.5 in box TC. Most of the box error is the
amplifier's systematic offset, which the prediction does not carry. On the schematic at tt,
V(A) - V(B) is 43 uV at -40 C and 125 uV at 125 C, and the simulated I R1 lies 61 uV and
118 uV below the predicted one there. G times that difference tilts VREF by about 0.23 mV
over the range.

## Sizing

The array comes first, from the matching budget. With s the measured per-instance VBE sigma,

sigma_HBT = s sqrt(1/M3 + Ge^2 (1/M1 + 1/M2)),   Ge = G + n VT / dVBE,

where Ge is the gain from a VBE error of Q1 or Q2 to VREF (R2/R1, and the leg current through
VBE3). On the first block's array this gives 2.79 mV against the 2.81 mV measured over 200
seeds. The resistor term is s_R sqrt((I R2 + n VT)^2 / n1 + (I R2)^2 / n2) for n1 and n2 units of
relative sigma s_R. The search runs over N, K, M1 and M3 (142457 arrays), keeps every instance
inside the sweeps from -40 C to 125 C, the nominal supply current within 37 uA and Q2's leakage
at 125 C within 1.5 % of leg B, and takes the smallest area. The MOS devices are charged the
gate area that the first block's MOS term (2.76 mV on 1712 um2) needs for what the HBTs and
resistors leave of 3.3 mV. The result is N = 3, K = 16, M1 = 31, M2 = 93, M3 = 8 with units of
rppd 1 um by 15.5 um: 2.66 mV from the HBTs, 0.48 mV from the resistors, and 1.89 mV left for
the MOS devices.

G, the tap and the bypass device are searched next, on a 5 C grid, over the sign-off corners
and the two crossings of `spec/crossings.toml` (ff devices with hbt wcs and res bcs at 3.6 V,
and ss devices with hbt bcs and res wcs at 2.7 V). For each device, the tap is the strongest
that takes out no more than the rise that the leakage puts on VREF at the hot end of the
typical corner (0.91 mV at 125 C) while the worst predicted box stays 2.5 ppm/C below the
row, and G is the golden-section minimum of the worst box for that tap. R1's count is kept
within 30 % of the one that gives 1 uA, because moving R1 moves the leg current and with it
the slope of VBE3, so the best G is fitted as a line in ln(R1) and each count is paired with
the R2 count nearest that line. Pairs within 0.1 % are tried and the least worst box wins.

The prediction leaves out the amplifier, whose systematic offset V(A) - V(B) grows from 44 uV
at -40 C to 131 uV at 125 C on the sized schematic at tt, and tilts VREF by G times that change. So after the first
search the tool simulates the schematic of the chosen design over temperature at every corner,
carries the simulated offset into the leg current and the rest of the difference as a residual
of VREF, and searches again, until the counts and the tap stay the same (two corrected passes
here). The chosen design is then evaluated at 1 C steps:

| Corner | box TC predicted (ppm/C) | extracted block (ppm/C) |
|---|---|---|
| tt | 9.18 | 9.42 |
| slow_cold | 14.54 | 14.24 |
| fast_hot | 17.10 | 17.44 |
| fast_hot_low | 18.39 | 18.74 |
| slow_devices_fast_passives | 31.75 | 31.32 |
| fast_devices_slow_passives | 32.02 | 32.38 |
| fast_cold | 18.39 | 18.74 |
| crossing_rising | 32.22 | 31.80 |
| crossing_falling | 33.13 | 33.51 |

R2/R1 is 92/22 (4.1818, 0.024 % from the best G at R1 = 22) and the bypass npn13G2 sits 27
units above node C (p = 0.29). The extracted figures are the sign-off's tc_box values, and at
the two crossings the tc bench run by `bin/cabin report` on the extracted netlist. The bypass
of this design is small, because every bypass widens the crossings (DR8 in the design review):
it takes 0.10 mV off the hot end at tt, and without it the worst box would be 32.53 ppm/C
predicted.

The sizing also writes the largest leg C overshoot that keeps I x R2 below 1.1 V at every corner
and temperature, for the start-up sizing: 1.90 times, at 125 C, and 2.38 times from 27 C to
50 C.

## Amplifier and mirror

`bin/cabin size` sizes the folded-cascode amplifier, the cascoded mirror and their bias from the gm/ID tables (`lib/cabin/amplifier.tcl`). Each size gets its width from the typical table at 27 C and is then checked at every corner of the sign-off and of `spec/crossings.toml`, at -40, 27 and 125 C, with that point's unit current I and V(A) from the core's prediction. The tail carries 4 I, each folding sink 3 I (half the tail and one unit for its output branch), and each bias branch I.

| Term of VREF's sigma | Expression |
|---|---|
| leg C mirror unit against leg B's | delta (I R2 + n VT) |
| leg A against leg B | delta sqrt((1 + 1/K) / 2) E n VT |
| input pair | E sigma_pair |
| folding sinks | E (gm_sink / gm_pair) sigma_sink, with the three units of a side as one device |
| PMOS load | E (gm_load / gm_pair) sigma_load |

Here E = G + n VT / dVBE is the gain from an input offset to VREF, delta = sqrt(((gm/ID) A_VT)^2 + A_beta^2) / sqrt(W L) is the current mismatch of two mirror units, and sigma = sqrt(A_VT^2 + (A_beta / (gm/ID))^2) / sqrt(W L) the gate-voltage mismatch of two devices, both with our own Pelgrom constants. The gm ratios carry the current ratio, since each sink carries 1.5 times a pair device's current and the load half of it. The terms together must stay within what the HBT and resistor terms leave of the 3.3 mV design target.

The loop gain by hand is T = gm_P R1 gm_pair R_out. A rise of PG cuts every unit leg current by gm_P and moves V(B) - V(A) by gm_P R1, and the pair turns that into current at PG. R_out is the parallel of the folding side, (gm/gds)_fold / (gds_sink I_sink + gds_pair I_pair), and the load side, (gm/gds)_load_cascode / (gds_load I_branch). The input whose node falls more with the leg current goes to the load's diode side. T must reach 68 dB at every point (the loop bench's row is 66 dB).

Every device that must stay saturated keeps V* / n + 2 kT/q plus 0.05 V across it, with V* = 2 / (gm/ID) and n = 1.3: the mirror units (whose VSD is the diode PD's VSG less the cascode's, raised by the cascode's body effect), the leg and tail cascodes below VREF and below the tail, the pair above the folding node, the sinks, the folding cascodes below PG, the load and its cascode. The cascodes' bodies sit on the rails, so their VSG or VGS is raised by 0.43 (PMOS) or 0.28 (NMOS) of their source-to-body voltage, fractions taken from our schematic runs. Of the sizes that meet the mismatch share and the loop gain, the least gate area whose devices all keep their margin is taken. Where none does, the one whose tightest device has the most room is taken and its shortfall printed.

PG carries the dominant pole, set by the mirror gates and the capacitor from VDD to PG, and node B the next, R1 against the pair's gate capacitance. The capacitor is the smallest square cmim of 20 um to 80 um that leaves 60 degrees of phase margin by hand at every point, with the unity crossing at gm_P R1 gm_pair / (2 pi C_PG).

## Amplifier noise

The specification's stretch row asks at most 100 uVrms of VREF noise from 10 Hz to 100 kHz.
`bin/cabin size` prints beside each MOS mismatch term the noise of the same device group at
VREF in that band, at tt and 27 C, as flicker and as whole device noise (every source of the
device, flicker and thermal), and stores them in `sizing.amplifier.flicker_uv` and
`sizing.amplifier.device_noise_uv` of the design file, with the unit noise of each group in
`noise_units` and the operating point in `bias_tt`.

Each group's unit runs alone in a `.noise` deck (`cabin::noise::device_deck`): the devices as
`cabin::netlist` instantiates them (sg13_hv_pmos or sg13_hv_nmos with w, l and ng; the three
sink units of one side in parallel), body on source, the drain held at the group's VDS of the
hand operating point, the gate at the VGS where a DC sweep of the gate gives the group's current,
and the drain current through a 1 ohm transresistance as the output. ngspice's noise2 plot holds
every source of the device integrated over the band. The sources that the kit's PSP model names
`flicker` (two of them, channel and edge) are the flicker noise, and all sources together the
whole device noise. A run whose sources do not add up to its onoise_total, whose drain current
is more than 1 % off the target, or which has no flicker source fails.

| Term | Unit noise, from 10 Hz to 100 kHz | At VREF |
|---|---|---|
| leg C mirror | u = sqrt(int Sid) / I of one mirror unit | sqrt(2) u (I R2 + n VT) |
| leg A against B | the same u | sqrt(2) u sqrt((1 + 1/K) / 2) (G + n VT / dVBE) n VT |
| pair | v = sqrt(int Sid) / gm of one pair device | sqrt(2) v (G + n VT / dVBE) |
| sinks | v of the three sink units of one side | sqrt(2) v (G + n VT / dVBE) gm_sinks / gm_pair |
| load | v of one load device | sqrt(2) v (G + n VT / dVBE) gm_load / gm_pair |

The gains are those of the mismatch terms (`cabin::amplifier::referral`), where delta and sigma
are the mismatch of two units or two sides: the noises of the two are independent, hence
sqrt(2) times one unit's. The gains hold at DC, and so for the flicker noise, which lies well
inside the loop's bandwidth. The terms go together in quadrature against the 100 uVrms.

The hand terms leave one thing out: the leg B unit's noise reaches VREF through both mirror terms
with one sign, and the hand terms add the two in quadrature. The test case `noise-schematic`
(`tests/noise.test`) runs `.noise` on the whole schematic of the sized design at tt, 27 C, with
the noise bench's source and 2 pF load, sums each group's devices in quadrature from the
per-device sources of the noise2 plot, and asks hand and schematic to agree within 1.4 times,
group by group, for flicker and for whole device noise. On the design of `make char size` in
the work tree of this change (R2/R1 83/20, the same sizes as `cells/bandgap.spice`), in uVrms:

| Group | flicker, hand | flicker, schematic | whole device, hand | whole device, schematic |
|---|---|---|---|---|
| mirror (P1 to P3; leg C 22.49 and A against B 4.23 by hand) | 22.89 | 25.54 | 46.91 | 51.57 |
| pair (MA, MB) | 7.31 | 7.31 | 39.58 | 39.19 |
| sinks (NFA, NFB) | 9.74 | 9.64 | 25.88 | 25.03 |
| load (LA, LB) | 3.61 | 3.64 | 13.51 | 13.55 |
| together | 26.17 | 28.54 (every device) | 67.97 | 70.75 (the four groups) |

The schematic's whole output noise was 92.09 uVrms, of which the HBTs, the resistors and the
other MOS devices gave 58.95 uVrms, nearly all of it white. So at tt the flicker noise of these
groups is not most of the noise; the white noise of the core and of the same devices is.

## Self-heating

The slides "Thermal time constant and self-heating of IHP HBTs (rth and cth extraction)" fit
rth = 13750 NX^-1.1 EI^-0.8 K/W for the SG13 CBEBC HBT. For NX = 1 and the npn13G2 mask
emitter length of 0.90 um this is 14959 K/W, against the 11.35 kK/W of the kit's model. At the
operating point of the starting design (tt, 27 C), one instance of each device gives:

| Device | current | power (uW) | rise from the fit (mK) | rise at the VBIC thermal node (mK) |
|---|---|---|---|---|
| Q1 | 407 nA | 0.261 | 3.91 | 2.97 |
| Q2 | 6.36 nA | 0.003 | 0.05 | 0.04 |
| Q3 | 66.8 nA | 0.040 | 0.59 | 0.45 |

The fit is for an older HBT, so the two are compared only. Both rises are far below the 0.1 K
at which self-heating would matter to VREF.
