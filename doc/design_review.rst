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
       sign yet.
     - line bench at every corner (line_regulation row). The loop-gain bench and its
       phase-margin row are not built yet, so stability is covered only by the startup bench's
       transient.
   * - DR2
     - The flattest VREF of this kit is about 1.04 V, so 35 ppm/C is a 6 mV box, and a G set on
       the typical curve misses at the crossing of hbt wcs with res bcs.
     - high
     - Partly built. The tool predicts VREF(T) at any corner from its own sweeps and fits
       (``bin/cabin predict``), and the prediction lands within 0.05 % of ngspice in VREF and
       within a factor of 1.36 in box TC on the starting design. R2/R1 is still 41/10 units,
       set by hand on the typical curve, and the tc_box row still misses at the rising
       crossing. The minimax sizing of G on the worst corner is not built yet.
     - tc bench at the six locked corners and our own corner (tc_box row);
       ``tests/proof.test`` (prediction against ngspice at tt, printed at both crossings).
   * - DR3
     - At 60 dB of loop gain the line regulation is 2.9 mV/V and PSRR at 1 kHz is only 0.6 dB
       above its row.
     - high
     - Not built yet: no cascodes and no loop-gain target. PG is referenced to VDD through
       P0 and the capacitor from VDD to PG.
     - line and psrr rows at every corner. The loop-gain figure is not covered yet.
   * - DR4
     - Start-up checks could not catch a removed start-up device, because the transient from
       zero started by itself and the figures were compared with the run's own last value.
     - medium
     - The startup bench takes the ``.op`` VREF first, then a transient from all nodes at
       zero with a 10 us ramp, then a DC sweep of VDD from 0 V, and compares each figure with
       the ``.op`` VREF. The sweep is preceded by ``reset``: without it ngspice started the
       0 V point from the transient's final state and, with ff devices, walked along a false
       solution that ended 55 % to 140 % away from the operating point (Q2 at 0.05 V
       carrying the whole leg current). The loop-broken equilibrium count and the planted
       fault are not built yet.
     - startup bench at every corner (startup_time, no_zero_state). Equilibrium study and
       fault: not covered yet.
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
     - Not built yet: there is no bypass branch.
     - vce_startup row at every corner (it covers Q1 to Q3 today).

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
       ``signoff/bandgap.toml``, so every bench runs there. The crossing study, which must run
       the startup, line and psrr benches at every remaining combination, is not built yet.
     - startup bench at fast_cold (startup_time, no_zero_state).
   * - R2-2
     - Neither bypass device cancels the hot-end rise within the plan's VBE/p bound: the HBT
       needs p near 0.57, and the hv nFET's threshold spread makes the two crossing boxes sum
       to about 15 mV.
     - high
     - Not built yet. The rule for the bypass part: choose the device and p on the worst
       corner with the measured I-V, and where an npn13G2 is used at p below 0.7, limit leg
       C's start-up current so that I x R2 stays below 1.1 V at every corner, judged by the
       vce_startup row.
     - Not covered yet (pending row ``cabin:equations:bypass_threshold``).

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
     - Partly built. Both candidates are swept at every hbt and MOS corner, and the prediction
       takes the bypass current of each corner from that corner's own sweep with R2 at the
       corner's resistance. The swept npn13G2 current at bcs and wcs is 1.257 and 0.743 times
       the typical one, the kit's IS factors, and the hv nFET spreads 7.9-fold from ss to ff.
       G, p and the device are not yet chosen together by minimax, because the sizing is the
       next step.
     - ``predict-leg-c-npn13G2`` and ``predict-leg-c-sg13_hv_nmos`` (leg C with a bypass,
       prediction against ngspice at 85 C and 125 C), ``fit-bypass-is-factor``. The minimax
       and the tc bench with a bypass: not covered yet.
   * - DR9
     - R2/R1 of the first block is 41/10 = 4.100, 0.64 % above 4.074, and 41 units give the
       tap only two settings near p = 0.57.
     - high
     - Not built yet in the design. The characterisation now sweeps the 1 um by 15.5 um
       rppd unit beside the 0.5 um by 20 um one. Its mismatch sigma over 300 seeds is
       0.448 % against 0.640 %, and its R(T) fit is ready for the sizing.
     - tc_box and mc_sigma rows once the counts change. Not covered yet.
   * - DR10
     - A 40-seed split of the Monte Carlo sigma by device group added up to less than the
       whole, because a 40-sample sigma carries about 11 % standard error.
     - medium
     - The tool measures the per-instance VBE sigma itself over 300 fixed seeds: 2.70 mV
       with a standard error of 0.11 mV at 100 nA. A second run of 200 instances at one seed
       agrees within 20 %. The tool's predicted sigma of VREF is not built yet.
     - ``fit-vbe-sigma-hand``, ``fit-matching-second``; mc_sigma row. The predicted sigma
       against a few hundred seeds: not covered yet.
   * - DR11
     - I x R2 is 0.45 V at 27 C, not 0.35 V, so the bypass clamp sits at 1.16 V and the start-up
       bound allows only a 2.5-fold overshoot of leg C there.
     - low
     - Text corrected in the plan. There is no bypass branch yet, so no clamp exists in the
       design.
     - vce_startup row at every corner. Not covered yet for a bypass.
   * - DR12
     - The startup bench's DC sweep of VDD from 0 V walked a false path at three corners and
       ended up to 2.8 mV off the operating point.
     - high
     - Not built yet. The bench still takes the zero-state figure from the sweep without
       checking each point, and has no 1 us or 1 ms ramp or supply dip (pending row
       ``cabin:benches:startup_path``).
     - Not covered yet.
