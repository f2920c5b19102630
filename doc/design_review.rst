Design review
=============

The plan of the bandgap was reviewed before any design work, and a second review of the plan
and the specification followed. This table keeps each finding with what we did about it and
the test or sign-off run that covers it. A run named here is the ``signoff run
signoff/bandgap.toml`` of ``make test`` unless the row says otherwise. "Not covered yet" means
that no test or run exercises the fix today.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - A single PMOS-input stage cannot drive PG, whose level follows VDD, so the loop never
       closes at 3.3 V and line regulation is near 1000 mV/V.
     - high
     - Two-stage amplifier built: PMOS input pair with an NMOS mirror load, then NMOS N2
       sinking the current of the diode-connected P0. Input A goes to the diode side and B to
       the output side, which gives negative feedback because node B moves more than node A
       for a change of leg current (R1 is in series with Q2). The tool does not derive the
       sign yet. ``bin/cabin size`` computes the loop gain of the amplifier it copies in by
       hand from our own gm/ID tables, at every corner and at -40, 27 and 125 C.
     - line bench at every corner (line_regulation row); loop bench at every corner
       (loop_gain and phase_margin rows, our own targets of 66 dB and 45 degrees), which the
       hand-picked amplifier misses; ``bin/cabin report`` holds the hand loop gain at tt
       against the loop bench within 3 dB (``report-loop-*``).
   * - DR2
     - The flattest VREF of this kit is about 1.04 V, so 35 ppm/C is a 6 mV box, and a G set on
       the typical curve misses at the crossing of hbt wcs with res bcs.
     - high
     - Built. ``bin/cabin size`` chooses G by the least worst box over the six locked
       corners, our own fast_cold and the two unlocked crossings of ``spec/crossings.toml``,
       with the prediction corrected by the schematic of the design itself (the amplifier's
       offset and what is left of VREF against ngspice). R2/R1 is 92/22 units, 0.024 % from
       the best G at that R1. The worst box of the extracted block is 32.38 ppm/C at
       fast_devices_slow_passives, and 33.51 ppm/C at the falling unlocked crossing.
     - tc bench at every sign-off corner (tc_box row); ``bin/cabin report`` in ``make test``
       (prediction beside the extracted block at every corner, tc bench on the extracted
       netlist at the crossings); ``tests/size.test``.
   * - DR3
     - At 60 dB of loop gain the line regulation is 2.9 mV/V and PSRR at 1 kHz is only 0.6 dB
       above its row. The two-stage amplifier of the first blocks (PMOS pair into an NMOS
       mirror, an NMOS second stage sinking the diode P0 on PG, Miller capacitor) gave 53.8 dB
       to 61.0 dB and 25 to 34 degrees on the extracted block of 025eef8. With P0 as its load,
       PG (about 200 kohm and 3.1 pF to 3.4 pF of mirror gates) put a pole at the unity
       crossing, and the Miller capacitor closed a local loop that the break at the second
       stage left intact.
     - high
     - The amplifier is a folded cascode that drives PG directly, and P0 is gone. The PMOS
       pair (body on TAIL, so that the supply does not couple into node B through the
       gate-to-body capacitance) folds into NMOS sinks with NMOS cascodes, and a cascoded PMOS
       mirror closes the load. The legs P1 to P3 and the tail are cascoded, with their gate
       line PC set by the diode PD and the folding cascodes' gate NCAS by the diode NK.
       ``bin/cabin size`` sizes the mirror, cascodes, pair, sinks, load and supply capacitor
       by gm/ID from our own tables (``lib/cabin/amplifier.tcl``). On the schematic of the
       sized design (the tool's sizes run by a study script at the seven locked corners, the
       own corner slow_hot_low, two top-end cases and the two unlocked crossings, with NK at
       0.8 um) the loop gain was 75.3 dB to 98.8 dB, the phase margin 75.1 to 78.2 degrees,
       the unity crossing 193 kHz to 222 kHz and PSRR at 1 kHz 98.8 dB to 114.2 dB. Three searches before this one were run and rejected: bias
       diodes sized to a voltage at 20 um, which the tables put short of room at every hot
       point, diodes as short as 4 um and 8 um, whose block fell off its operating point at
       fast_hot and fast_hot_low (VREF 2.24 V and 1.37 V on the schematic), and a saturation
       voltage of 2/(gm/ID) with 0.1 V of margin, under which no load and load cascode fitted
       between VDD and PG. PD keeps the size of the first study (1 um by 20 um). NK at that size
       left the sinks 0.43 V from VSS at tt, at the edge of saturation: the loop bench read
       84.2 dB on the extracted block of b8b1564 against 96.3 dB by hand. At 0.8 um they sit
       at 0.50 V (0.39 V to 0.73 V over the corners on the schematic), and the schematic gave
       94.7 dB at tt. On the extracted block of a clean clone of d00a52c the loop bench read
       74.99 dB (slow_hot_low) to 98.71 dB (fast_cold), 94.59 dB at tt against 96.3 dB by hand,
       with 74.96 to 77.79 degrees of phase margin; at the two unlocked crossings
       (``make loop-crossings`` on the same netlist) 92.68 dB and 75.80 degrees rising, 91.20 dB
       and 75.63 degrees falling. PSRR at 1 kHz was 79.8 dB to 85.0 dB, line regulation
       0.0002 mV/V to 0.0031 mV/V and the supply current 41.3 uA to 50.8 uA. The hand phase
       margin at tt (64.8 degrees at a 266 kHz crossing) lies 10.9 degrees below the bench's
       (75.69 degrees at 195 kHz), beyond the 10 degrees asked: the hand crossing leaves out
       capacitance at PG that the bench sees. ``bin/cabin report`` prints the miss, and the
       bias diodes are not yet sized by the tool either (``cabin:amplifier:sizing``).
     - line and psrr rows at every corner; loop_gain and phase_margin rows of the loop bench,
       broken at PG; ``make loop-crossings``; ``tests/amplifier.test``.
   * - DR4
     - Start-up checks could not catch a removed start-up device, because the transient from
       zero started by itself and the figures were compared with the run's own last value.
     - medium
     - The startup bench compares every figure with the ``.op`` VREF: the ramp from all nodes
       at zero, and the DC path of VDD from 0 V (DR12). With the two-stage amplifier the core
       without its start-up still started in the ramp, and only the DC sweep stayed off. With
       the folded cascode it no longer does: on the schematic of d00a52c without S1 to S4, VREF
       stayed at 4.5 mV after 200 us at tt and 3.7 mV at fast_cold, so the startup bench read
       200 us at tt, slow_cold, fast_cold and fast_hot, and the DC path of fast_hot ended 99 %
       below the operating point. The planted fault ``startup_removed`` (netlist and layout)
       is therefore caught by startup_time. ``bin/cabin equilibria`` breaks the loop at the leg
       gates and counts the equilibria with and without the start-up. On the schematic of
       d00a52c it found one stable equilibrium with the start-up at tt, slow_cold and
       fast_cold (PG 1.987 V, 1.432 V and 1.507 V), and three without it at slow_cold and
       fast_cold: the operating point, an unstable one near 10 pA a leg and a stable one near
       3 pA with V(A) at 0 V to 17 mV. Without the start-up at tt the driven sweep had no
       operating point at one of its 661 points (PG driven to 2.52 V, where the legs carry
       about 1 pA), so that run failed and gives no count.
     - startup bench at every corner (startup_time, no_zero_state); fault ``startup_removed``
       in the sign-off run; ``bin/cabin equilibria`` and ``tests/startup.test``.
   * - DR5
     - The views step read report.json, which does not exist before sign-off on a clean clone.
     - medium
     - ``make`` builds netlist and layout only and reads no sign-off output. The LEF and symbol
       are not built yet.
     - ``make test`` on a clean clone in CI.
   * - DR6
     - Q2 runs below the model's validated VBE window, and its collector-substrate leakage
       raises VREF at 125 C by more than the typical bow.
     - medium
     - The collector-substrate leakage and beta of a unit npn13G2 are swept against
       temperature, and the prediction takes both out of each instance's current. The
       prediction reports every device whose VBE leaves the kit's window (0.65 V to 0.96 V,
       read from the model header): on the starting design Q2 is outside at all 166 points,
       Q1 from 21 C and Q3 from -9 C. The leakage shows in the tc bench as a rise of 0.6 mV
       from 100 C to 125 C at tt on the extracted block (``make test`` sign-off run of the v0
       design). The datasheet, which must carry the flags too, is not built yet.
     - tc and tc_wide benches; ``predict-leakage`` and ``predict-start`` in
       ``tests/predict.test``.
   * - DR7
     - An npn13G2 in split bypass is a VBE multiplier across R2 whose VCE passes 1.2 V when
       leg C overshoots at -40 C.
     - medium
     - The bypass HBT is built. Every bench's vce_max_v now includes V(VREF) - V(C), its VCE.
       The sizing writes the largest leg C overshoot that keeps I x R2 below 1.1 V into the
       design for the start-up sizing: 1.90 times at 125 C (crossing_rising), 2.38 times from
       27 C to 50 C. With the small tap that the minimax leaves (p = 0.29) the clamp lies
       far above 1.1 V, so the hot end, where I x R2 is largest, is the tightest.
     - vce rows of every bench at every corner; ``size-overshoot-bypass`` (overshoot against
       the prediction's leg C). ``cabin::startup::size`` checks the start-up current against
       these factors from the gm/ID tables (``tests/startup.test``). With the tables of the
       first gm/ID characterisation it refuses: the narrowest S3 of the table lengths (0.3/32
       um) carries 5.1 uA with X and PG at 3.6 V (ff, 27 C) against 3.5 uA allowed.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R2-1
     - Start-up is never simulated with ff devices at -40 C, where an NMOS that senses node A
       trips highest and lets go at the smallest leg current.
     - high
     - Kept as our own corner ``fast_cold`` (ff, bcs, 2.7 V, -40 C) in
       ``signoff/bandgap.toml``, so every bench runs there. With ss devices, hbt bcs and res
       and cap wcs at 125 C the start-up does not let go at the top of the supply range, so
       line regulation, PSRR at 3.6 V and the box TC at 3.6 V fail there (see
       ``signoff/pending``). The startup, line and psrr benches are not run yet at the other
       crossings.
     - startup bench at fast_cold (startup_time, no_zero_state).
   * - R2-2
     - Neither bypass device cancels the hot-end rise within the plan's VBE/p bound: the HBT
       needs p near 0.57, and the hv nFET's threshold spread makes the two crossing boxes sum
       to about 15 mV.
     - high
     - Built as the plan asks, with the outcome that the corners allow only a small bypass
       (see DR8). Both devices are evaluated with their own I-V at every corner, and the
       npn13G2 is chosen at p = 27/92 = 0.29. The start-up bound of I x R2 below 1.1 V is
       in the design for the next step.
     - ``size-choose-order``, ``size-overshoot-bypass``; vce rows at every corner.

Findings after the first whole block
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR8
     - The bypass current follows the kit's IS factor and R2's corner, so a bypass sized for
       1.5 mV at tt takes 2.1 mV off the hot end at the falling crossing and 1.0 mV at the
       rising one, and the worst box grows.
     - high
     - Built, and the effect is larger here than the review's model put it. Taking out the
       whole leakage rise at tt (0.91 mV at 125 C) costs 1.8 ppm/C on the worst box with the
       npn13G2 and 8 ppm/C with the hv nFET, and any bypass only widens the worst box, so the
       least worst box alone would always choose none. The sizing therefore takes out as much
       of the leakage rise as keeps the worst predicted box 2.5 ppm/C below the row, the
       room that the extracted block needed beyond the prediction. For this array that is the
       weakest tap searched: p = 0.29, 0.10 mV off the hot end at tt, 0.14 nA at 125 C, and
       the threshold (1 % of leg C) lies above 125 C. The design without a bypass is printed
       beside it (32.53 ppm/C predicted against 33.13 ppm/C for the chosen design, whose
       R2/R1 pair costs most of the difference).
     - ``bin/cabin size`` output; tc bench at every corner; ``bin/cabin report``;
       ``predict-leg-c-npn13G2``, ``predict-leg-c-sg13_hv_nmos``, ``fit-bypass-is-factor``.
   * - DR9
     - R2/R1 of the first block is 41/10 = 4.100, 0.64 % above 4.074, and 41 units give the
       tap only two settings near p = 0.57.
     - high
     - Built. The sizing picks the 1 um by 15.5 um rppd unit, the smaller one whose
       resistor term stays within 0.5 mV, and counts of 22 and 92 units, so p moves in steps
       of 1/92. The resistor term is 0.48 mV. Both planted faults of the core (emitter
       ratio 1, R1 a fifth short) are caught by the tc_box row.
     - tc_box and mc_sigma rows; faults ``emitter_ratio_one`` and ``ptat_resistor_short``;
       ``size-counts-inside``, ``size-counts-outside``.
   * - DR10
     - A 40-seed split of the Monte Carlo sigma by device group added up to less than the
       whole, because a 40-sample sigma carries about 11 % standard error.
     - medium
     - The tool measures the per-instance VBE sigma itself over 300 fixed seeds: 2.70 mV
       with a standard error of 0.11 mV at 100 nA. The sizing predicts the HBT and resistor
       terms from it (2.66 mV and 0.48 mV for the sized block) and leaves 1.89 mV of the
       3.3 mV design target to the MOS devices. The tool also measures the hv MOS Pelgrom
       constants on its own seeded device pairs (300 seeds), which the amplifier search of
       ``lib/cabin/amplifier.tcl`` uses; its design is not adopted (DR3). ``bin/cabin
       matching`` splits the sigma by device group on the extracted block, outside CI.
     - ``fit-vbe-sigma-hand``, ``fit-matching-second``, ``size-hbt-term`` (against the
       2.81 mV measured on the first block); mc_sigma row; ``make matching``.
   * - DR11
     - I x R2 is 0.45 V at 27 C, not 0.35 V, so the bypass clamp sits at 1.16 V and the start-up
       bound allows only a 2.5-fold overshoot of leg C there.
     - low
     - The sizing finds the bound over every corner and temperature and writes it into the
       design: 2.38 times from 27 C to 50 C. With the small tap of this design the hot end is
       tighter (1.90 times at 125 C), because the bypass clamp only acts far above 1.1 V.
     - vce_startup row at every corner; ``size-overshoot-plain``, ``size-overshoot-bypass``.
   * - DR12
     - The startup bench's DC sweep of VDD from 0 V walked a false path at three corners and
       ended up to 2.8 mV off the operating point.
     - high
     - Built in part. Below about 0.5 V every device is off and many nodes see conductances far
       below ngspice's pivot tolerance, so Newton failed at some points and ngspice took them
       from its transient fallback, whose end need not be a DC solution (and which ran for 30
       minutes at tt in a clean clone of d00a52c). The bench is now a command bench that runs
       the ramp and the DC path as two decks with the fallback switched off, and sets
       zero_state_error_pct only from a path whose every point converged and is physical (VREF
       at most 1 mV above VDD, no probed node more than 0.7 V outside the rails). On the
       extracted block of d00a52c that held at fast_hot and fast_hot_low only, so the
       no_zero_state row stays pending; the tries that failed are in ``doc/dc_paths.md``. The
       1 us and 1 ms ramps and the supply dip are not built yet
       (``cabin:benches:startup_path``).
     - ``tests/startup_bench.test`` (stand-in cells with VREF = 0.3 VDD and with VREF above
       VDD at 0 V, path tables just past each bound and ending 5 % off); startup bench at every
       corner.

Findings after the sized block
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR13
     - The tc bench at fast_cold and fast_hot_low gave 232.9 ppm/C in one clean build of the
       sized block and 18.74 ppm/C in another. The two GDS files held the same geometry in
       other bytes, Magic named the extracted net pieces differently, and with reltol=1e-4
       alone the operating point at -40 C came from ngspice's transient fallback, the -39 C
       point landed 40 mV low and the sweep then followed a path 1.4 mV below the true curve.
     - high
     - The sign-off and the tool solve with reltol=1e-4, abstol=1e-15 and vntol=1e-9, starting
       every operating point with gmin stepping (noopiter), and the tool fails any run that
       needed the transient fallback. The tc, tc_wide and line benches are checked by
       ``bin/cabin guard`` after each run: no step inside -40 C to 125 C steeper than 2.5 mV/K
       (line: 3 V/V inside 2.7 V to 3.6 V) and a fresh operating point at 27 C (line: 3.3 V)
       within 0.1 mV of the sweep. tc and line refuse any run that needed the transient
       fallback. tc_wide sweeps from the hot end, because its fresh start at -55 C took the
       fallback and a false path at slow_cold in one clean clone, and is held by a second path
       from 27 C within 0.5 mV at every point, so that a point from the fallback stands only
       where that path agrees. A refused run sets no figure. The bounds are what any true
       curve of the core can do, because a bound set by the specification (0.4 mV/K was tried)
       refused the true curves of the planted faults (up to 0.53 mV/K), and signoff counts a run
       without figures as an error, not as a caught fault. The GDS is written without
       timestamps. The derivation of the bounds and the fallback counts before and
       after are in ``doc/dc_paths.md``. The startup bench's sweep from 0 V still takes its
       first point from the fallback at four corners (pending row
       ``cabin:benches:dc_paths``).
     - ``tests/guard.test`` on the recorded false and true paths and on our own cases;
       ``bench-guard-*``, ``bench-tc-op``, ``bench-line-op`` and the second-path tests in
       ``tests/benches.test``; ``ngspice-fallback``; ``layout-reproducible``; clean-clone CI
       runs compared figure by figure (``doc/dc_paths.md``).
   * - DR14
     - A slope bound of a few tenths of a millivolt per kelvin in every DC-swept bench refuses
       true results: tc_wide rises by 1.4 mV/K to 5.1 mV/K between 165 C and 175 C from the
       substrate leakage, and the startup sweep from 0 V rises by about 4 mV for each 10 mV
       step.
     - high
     - The slope bound holds only inside -40 C to 125 C and 2.7 V to 3.6 V. Above 125 C the
       tc_wide sweep is held by its second path alone. The startup bench
       keeps no slope bound; its DC path is judged when that bench is rebuilt.
     - ``guard-steep-outside`` (a true rise of 5 mV/K above 125 C passes),
       ``guard-second-path-split``,
       ``guard-retrace-past`` and ``guard-retrace-under``; tc_wide bench at every corner.
   * - DR15
     - The folding cascode's headroom was taken at res wcs. With ss devices, res bcs, 2.7 V
       and 125 C the leg current is about 20 % higher and the mirror's VSG larger, and the
       study's sizing left about 0.14 V across the cascode. No locked corner has ss devices at
       125 C.
     - medium
     - slow_hot_low (ss, hbt typ, res and cap bcs, 2.7 V, 125 C) is a corner of
       ``signoff/bandgap.toml``. The sizing evaluates every device's room above its
       saturation voltage there and at every other corner from -40 C to 125 C, and prints
       it. On the schematic of the sized design at slow_hot_low, PG sat at 1.15 V and the
       folding node at 0.73 V, 0.41 V across the folding cascode (NK at 0.8 um). The hand figures still put
       the tail cascode and the load cascode short at 125 C, and the sinks at -40 C
       (cabin:amplifier:headroom).
     - every bench at slow_hot_low; the tool's printed margins.
   * - DR16
     - The matching table referred the folding sinks to the input by their gm/ID over the
       pair's, where their gm over the pair's is right (a sink carries 1.5 times a pair
       device's current here), and put the offset gain at 4.8 instead of R2/R1 + VT/dVBE.
     - medium
     - ``cabin::amplifier::terms`` refers the sinks and the PMOS load by their gm over the
       pair's gm and multiplies by R2/R1 + VT/dVBE. The sizing prints every term. At the
       sized design: leg C mirror 1.30 mV, leg A against B 0.25 mV, pair 0.80 mV, sinks
       1.02 mV, load 0.21 mV, 1.86 mV together against 1.91 mV. 100 seeds of the MOS
       mismatch alone on its schematic gave 1.68 mV. ``make matching SEEDS=300`` on the
       extracted block of a clean clone of d00a52c gave 2.06 mV (standard error 0.08 mV) for
       the MOS devices, 2.65 mV for the HBTs (2.65 mV by hand), 0.50 mV for the resistors
       (0.50 mV), 3.40 mV for all together at tt (3.27 mV predicted) and 4.27 mV at fast_hot,
       against 3.52 mV on the sign-off's 40 seeds.
     - ``make matching`` on the extracted block; mc_sigma; ``amplifier-terms-hand``.
   * - DR17
     - With PG on the amplifier's high-impedance output, any current the start-up still draws
       from PG is an input offset of that current over the pair's gm, about 0.14 mV at VREF
       per nA.
     - low
     - The start-up's off-state current at PG is printed by the start-up check at ff and
       125 C and held below 0.3 nA.
     - ``tests/startup.test``; tc bench at the hot corners.

Findings of the net-naming repair
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR24
     - Nodesets cannot make a bench independent of net naming: with ``noopiter`` every
       operating point starts in dynamic gmin stepping, which resets every node to zero and
       adds a large conductance to ground, and NS and NCAS were not labelled, so their names
       changed from extraction to extraction. Renamed copies of one extracted netlist gave
       equal figures in the failing cases, so only real extractions test a bench.
     - medium
     - NS and NCAS are labelled in the layout, as A, B, C, PG, PC and X are. Benches are tested
       on fresh extractions, not on renamed copies: ``make naming`` runs every bench at every
       corner and each planted fault's copy on the bench of its row on six distinct
       extractions each, and fails on a spread beyond four digits, a guard refusal or a run
       with the transient fallback. No nodesets were added. Without ``noopiter`` the plain
       Newton solve converged at none of 1188 fresh operating points on 33 extractions of the
       GDS of 975923d, so each would go on to gmin stepping anyway, and the line failure at
       slow_hot_low was not met again: not on 9 extractions of that GDS replayed through the
       tc, tc_wide, line, psrr and noise decks at every corner, nor on the 6 extractions of
       the robustness run of dc6dd22, which passed (``doc/dc_paths.md``, "Net names of the
       extraction"). A later clean clone met another naming on which the tc sweep at
       slow_hot_low hit a singular matrix at -38 C and took the fallback; the tc bench now
       gives Newton 500 iterations a sweep point (``itl2=500``), which solved that deck on the
       true curve, and the line and tc_wide benches are unchanged.
     - ``bench-tc-newton``; ``make naming`` (``tests/naming.test`` on the comparison, the guard re-run, the
       fallback search and a missing or garbled netlist); ``layout-labels`` in
       ``tests/layout.test`` (every probed net, NS and NCAS among them, labelled).
   * - DR32
     - The Monte Carlo bench took every operating point as it came. On the extracted block of
       975923d at tt, one of 360 group-wise samples (MOS mismatch, seed 6073) failed gmin
       stepping, and the transient fallback ended at 1.0867 V with A and B 12 mV apart, which
       no working loop allows; a transient from zero settles at 1.0429 V. One such sample
       among 40 raises mc_sigma from about 3.5 mV to about 7.8 mV.
     - high
     - The mc bench runs ``bin/cabin guard -bench mc`` after each sample, which refuses a
       sample whose log shows the transient fallback and prints ``mc_fallbacks``; the refused
       sample sets no figure, so mc_sigma fails for want of its 40 samples. ``make matching``
       fails any sample run whose log shows the fallback. The robustness run draws 120 fresh
       seeds at tt with every mismatch section on, on six extractions, and fails if any needs
       the fallback. The sample of seed 6073 gave 1042.87 mV on each of 10 fresh extractions
       of the GDS of 975923d, with and without ``noopiter``.
     - ``guard-mc-*`` in ``tests/guard.test``, ``bench-mc-guard``, ``matching-fallback``;
       ``make naming``.
