# DC paths of the benches

The bandgap's legs carry a few nanoamperes an instance, and some of its nodes sit behind
hundreds of megohms. ngspice's default tolerances are too coarse for that. Its absolute current
tolerance (abstol, 1 pA) is as large as the collector-substrate leakage of one npn13G2 near
100 C, and on a node of 100 Mohm a picoampere that Newton leaves unsolved stands for 0.1 mV. With reltol=1e-4 alone, the operating point of the extracted block at fast_cold
failed gmin and source stepping, ngspice took it from its transient fallback, and the tc sweep
then followed a path 1.4 mV below the true curve from -39 C onwards (232.9 ppm/C against
18.74 ppm/C). Whether that happened depended on the names that Magic gave the extracted net
pieces, so one clean build failed and the next passed.

## Options

Every bench of the sign-off and every ngspice run of the tool use the same options, set once in
the `[spice]` table of `signoff/bandgap.toml` and in `cabin::ngspice::options`, which a unit
test holds equal:

    reltol=1e-4 abstol=1e-15 vntol=1e-9 noopiter rshunt=1e15

The tc deck (`benches/tc.sp`) adds one of its own, `itl2=500`, which the proof and the report
take with it since they run the same deck. It is not in the shared set, because in the startup
bench's path from 0 V `itl2=1000` left the path at tt unfinished after 17 minutes (below); why
the tc bench needs it is in "A naming that failed after the run".

With the tolerances the failing fast_cold sweep converged by gmin stepping and stayed on the
true curve. `noopiter` makes ngspice begin every operating point with gmin stepping instead of a
plain Newton solve. It matters at the first point of the startup bench's sweep of VDD from 0 V.
There every device is off, the strings of rppd units between off transistors have no DC path
to any rail, and the plain Newton solve meets a singular matrix. With the tolerances alone, the
gmin and source stepping that follow failed on one of three extractions of the same GDS at
fast_hot and fast_hot_low, and the transient fallback then ran until our 300 s limit (the
sign-off's run of 025eef8 gave up after about 25 minutes with "timestep too small"). With
`noopiter` true gmin stepping solved that point at fast_hot on all four extractions that we
ran and at fast_hot_low on three.

`rshunt=1e15` came in with the folded-cascode amplifier. We first left it out, since it adds a
conductance from every node to ground, about 3 fA at 3.3 V (the extraction already ties every
floating net to ground through 1e15 ohm). With the folded cascode the options above were not
enough. On the schematic of the sized block (b8b1564), upward tc sweeps from -40 C and line
sweeps from 2.7 V met a singular matrix partway and took the transient fallback at 8 of 12
corners and crossings tried, and at fast_hot the tc sweep then followed a path 26.6 mV wide
against a true box of 3.0 mV. The sign-off runs of two clean clones of b8b1564 had the tc and
line benches refused by their guards at slow_cold and slow_hot_low. With the shunt, the same
schematic runs took no fallback at any of the 12, and at tt and slow_cold, where both solved,
the sweeps' extremes and the loop-gain, PSRR and supply figures were equal to the printed
digits. Sweeping down from 125 C also avoided the fallback in the sizing's schematic pass at
crossing_falling, but it mended one sweep, not the solver.

We tried and left out:

| Option | What it did at the startup bench's 0 V point |
|---|---|
| `rshunt=1e12`, with reltol alone | no fallback at fast_cold, but 1 pA/V at every node is comparable to the leakage that holds the zero-current state, so it may start a core that has no start-up (not tried) |
| `gmin=1e-15`, with reltol alone | two fallbacks at fast_cold instead of one |
| `gminsteps=20 srcsteps=20`, with reltol alone | six fallbacks at fast_cold |
| `itl1=1000`, with the tolerances | still in gmin stepping at fast_hot after 150 s, stopped there |

The tool treats a run whose log shows the fallback ("Transient op started") as failed, like an
ngspice error, so none of its own sweeps, fits or schematic corrections rests on such a point.

## Fallbacks before and after

A bench counts once for each corner at which its log shows the fallback. "After" is the
`make test` run of 1485b5d on a clean clone (8 cores).

| Bench | Before: clean clone of 025eef8 | Before: the failing build of issue 17 | After |
|---|---|---|---|
| tc | 0 of 7 | 2 of 7 (fast_cold, fast_hot_low) | 0 of 7 |
| tc_wide | 0 of 7 | not known | 0 of 7 |
| line | 0 of 7 | not known | 0 of 7 |
| psrr, noise | 0 of 7 each | not known | 0 of 7 each |
| mc | 0 of 40 | not known | 0 of 40 |
| loop | 0 of 7 | not known | 0 of 7 |
| startup | 5 of 7 (fast_cold, fast_hot, fast_hot_low, slow_cold, slow_devices_fast_passives) | not known | 4 of 7 (tt, slow_cold, slow_devices_fast_passives, fast_cold) |

In the clean clone of 025eef8 (`make test` on this machine, 8 cores) the fallback of the startup
bench at fast_hot and fast_hot_low ran for about 25 minutes and then failed ("Transient op
failed, timestep too small"), so that run ended SIGNOFF FAIL on the startup rows. Its tc
figures were on the true curve (18.74 ppm/C at fast_cold). The failing build is the clean build
of 025eef8 that issue 17 reports, which ended SIGNOFF FAIL on tc_box; only its tc figures are
known here.

That table predates the folded-cascode amplifier and the rebuilt startup bench below.

In the run after, the guards found the sweeps of every corner on the true curve. The fresh
operating points lay within 3 uV of the sweeps and the sweeps back within 0.9 uV (largest:
tc_op_error_mv 3.0e-6 at fast_hot, tc_retrace_mv 8.5e-4 at fast_hot, line_retrace_mv 8.4e-4 at
fast_cold), against the 0.1 mV allowed.

## Guards of the swept benches

A tolerance makes a false path unlikely, but it does not prove that a sweep followed the true
curve. The tc, tc_wide and line benches therefore check their own sweep with
`bin/cabin guard`, which signoff runs after each run of the deck. When a check fails, the
command exits with 1 and signoff sets none of that run's figures, so the rows of the bench fail
at that corner instead of taking a false figure. The guard refuses a run when

- two neighbouring points inside the specified range differ by more than the slope bound below,
- a fresh operating point, taken after `reset` at the same corner (27 C for tc and tc_wide,
  3.3 V for line), lies more than 0.1 mV from the sweep's point,
- (tc and line) the log shows the transient fallback,
- (tc_wide) a second path over the whole range, 27 C down to -55 C and 27 C up to 175 C, lies
  more than 0.5 mV from the sweep at any point or leaves a point out,
- or a table or the operating point is missing, empty, garbled or off the sweep's grid.

The mc bench has one operating point a run and no sweep to hold it against, so its guard only
refuses a sample whose log shows the transient fallback. On the extracted block of 975923d one
group-wise sample (MOS mismatch, seed 6073) failed gmin stepping, and the fallback ended at
1.0867 V with A and B 12 mV apart, which no working loop allows. A transient from zero settles
at 1.0429 V there, so one such sample among the sign-off's 40 would have doubled mc_sigma. A
refused sample sets no figure, and the mc_sigma row then fails for want of its 40 samples.
`make matching` runs its samples through the tool's own runner, which fails any run whose log
shows the fallback (`matching-fallback`).

The tc_wide sweep that sets the figures runs from 175 C down to -55 C, because a fresh operating
point at -55 C is the hardest of all. In one clean clone of cdd0316 it came from the fallback at
slow_cold, the sweep followed a false path (215.86 ppm/C against 204.21 ppm/C) and the guard
refused the run. From 175 C downwards the same netlist gave 204.206 ppm/C with no fallback, and
both halves of the second path start at 27 C. A point of tc_wide that came from the fallback is
trusted only where the second path agrees, and the guard prints the count (`tc_wide_fallbacks`).

For a while tc and line had second paths too (the sweep back, and for line two sweeps from
3.3 V). In clean clones of 788ef25, ddda948 and 1e3e8b7 those second paths left the true curve
more often than the sweeps they checked: the sweep back from 125 C at fast_hot_low came out
rough (0.19 mV) or, after a fallback, 21.9 mV off, and the line sweep from 3.6 V at fast_cold
and from 3.3 V at slow_cold lay 30 mV and 307 mV off, while the sweep that sets the figures was
on the true curve and its operating point agreed. A second path that fails more often than the
sweep cannot tell which of the two is false, so tc and line keep the checks that the
specification of the guard asks for, and refuse any run that needed the fallback. The one true
detection among those runs, a tc sweep at tt that left the true curve at 56 C (a step of
32.9 mV, 201.1 ppm/C), was refused by the slope bound.

The second path of tc_wide is held to 0.5 mV, not 0.1 mV, because of a roughness that we have
not traced. With ff devices and bcs passives, in some extractions one direction of a sweep
comes out rough: VREF drifts by about 8 uV a step and then jumps back by 0.07 mV to 0.15 mV, up
to 0.24 mV from one point to the next, while the other direction and the fresh operating point
lie on a smooth curve. In one clean clone of 788ef25 this happened to the tc sweep back from
125 C at fast_cold and fast_hot_low (0.19 mV off at -20 C) and to the line sweep at fast_hot and
fast_hot_low, whose line_regulation then read 0.386 mV/V against 0.338 mV/V in the other clone.
Runs of those decks on the same netlist with reltol 1e-5 and 1e-6, with vntol 1e-12 and without
`noopiter` kept the roughness (0.16 mV to 0.24 mV). A run that wrote the inner nodes (line bench
at fast_hot on the netlist of that clone) puts it in the amplifier: D1, O1 and PG were rough by
0.09 mV, 0.13 mV and 0.27 mV, while A - B stayed smooth to 0.03 uV. The tail of the hand-picked
amplifier is a unit of the PG mirror, so PG, the tail current, O1 and N2 close a loop of their
own beside the main one, and the folded-cascode amplifier that is to replace it should be
checked for the same roughness. The recorded false path lies 1.3 mV and more off the true
curve, so 0.5 mV still refuses it. With the folded cascode and `rshunt` the roughness has not come back: two clean clones of
f3394d5 gave every figure of the spec step equal to four digits, and a third, of d00a52c, the
same tc and line figures (line_regulation 0.0016 mV/V at fast_hot in all three), so its row is
off the pending list.

reltol=1e-6 was tried in every bench and in the tool (1e3e8b7) and left out again. On the
netlist where the tc sweep at tt had left the true curve it stayed on it, but in a clean clone
the startup bench's sweep from 0 V then needed gmin stepping at point after point and ran for
more than 15 minutes at one corner, and the second paths above still left the true curve.

The figures that the guard prints (for example `tc_slope_max_mv_per_k` and `tc_op_error_mv`)
go into the sign-off's table beside the bench's own.

Note that signoff counts a run without figures as an error of the bench, not as a failed row, so
a planted fault is caught only where its true curve passes the guard. The slope bounds are
therefore set by what any true curve of the core can do, faulted or not, and not by what the
specification allows.

### Slope bound of the tc sweep

Inside -40 C to 125 C the true VREF is VBE3 plus a PTAT term, and the two have slopes of
opposite sign. Their sum is therefore never steeper than the steeper of the two. The steepest
VBE slope in our own characterisation is 2.40 mV/K, for a unit npn13G2 at 1.25 nA near 125 C
with hbt bcs (`build/char/hbt_bcs.csv`), and the PTAT term of the sized core rises by
G (k/q) ln(N K) = 4.18 x 86.2 uV/K x ln 48 = 1.39 mV/K. The collector-substrate leakage adds at
most 0.13 mV/K at 125 C (a rise of at most 1.5 mV, growing eightfold every 25 K). The bound is
2.5 mV/K.

The true curves of the sized block step by at most 0.067 mV/K (slow_devices_fast_passives),
and those of the two planted faults of the core by at most 0.53 mV/K (emitter ratio 1,
fast_devices_slow_passives) and 0.41 mV/K (R1 a fifth short, slow_devices_fast_passives), in the
fault runs of the sign-off of ae21f10. The false path of the failing build steps by 39.9 mV
from -40 C to -39 C. A smaller false step within the bound is left to the operating point at
27 C, which lies 1.3 mV off that path.

Above 125 C the leakage lifts VREF by up to 5 mV/K, so the tc_wide sweep is held by the slope
bound only inside -40 C to 125 C, and over its whole range by the second path.

### Slope bound of the line sweep

VREF follows VDD only through the unit current of the mirror. If the loop did nothing at all and
PG stayed put, each volt of VDD would change the mirror's VSG by a volt, and VREF would move by
(I R2 + VT)(gm/ID) of the mirror units. With I R2 + VT near 0.48 V this is about 3 V/V for
units at a gm/ID of up to 6 /V (today's units run near 2 /V). The loop only reduces it. The
bound is 3 V/V, or 30 mV for the bench's 10 mV steps. It refuses only gross jumps, and the
20 mV jumps that the line bench once took at slow_cold with ngspice's default reltol would pass
it. Such a path is caught only where it stays off at 3.3 V, by the fresh operating point. The steepest true step of the sized block is 0.006 mV (0.58 mV/V, fast_hot).

## The startup bench

The startup bench is a command bench (`benches/startup.tcl`) that runs two decks on the netlist
signoff gives it. The first (`benches/startup.sp`) takes the operating point and then ramps the
supply over 10 us from all nodes at zero, and gives t_settle_us, the ramp's and the operating
point's largest VCE (vce_max_v) and leg C's overshoot. The second (`benches/startup_dc.sp`)
takes the operating point again, then sweeps VDD from 0 V in 10 mV steps and writes VREF and the
HBT collector nodes A, QB and C at every point. zero_state_error_pct is set only when every
point of that path converged and is physical: VREF at most 1 mV above VDD, and no probed node
more than 0.7 V outside the rails. Otherwise the bench prints why and leaves the figure out, so
that the no_zero_state row fails at that corner, while the ramp's figures still count. Both
decks switch ngspice's transient fallback off (`optran 0 1 1 0 10u 0`, which keeps `noopiter`,
gmin stepping and source stepping), so a point that only the fallback could reach ends the run
with an error instead of standing in the path.

The fallback had to go. Below about 0.5 V every device of the core is off, and many nodes
(VREF, the rppd units' internal nodes, the mirror and cascode drains) see only conductances far
below the 1e-13 S at which ngspice's sparse solver treats a pivot as zero, the 1e-15 S of
`rshunt` among them. Newton then fails at some points of the path, and ngspice falls back to a
short transient (10 us by default) whose end it takes as the point. On the
extracted block of a clean clone of d00a52c, ngspice had not finished the bench at tt after 30
minutes and two other corners gave no value either, which took the sign-off's spec step to 1857 s
and `make test` to 3914 s. Where it did
finish, its end need not be a DC solution, and the path carries on from there.

What we tried on the schematic of d00a52c, with the fallback left on unless said:

| Change | Result |
|---|---|
| `itl2=1000` (Newton iterations a point), fallback off | path clean at tt, fast_hot, fast_hot_low, slow_hot_low and fast_devices_slow_passives, still failing at slow_cold, fast_cold and slow_devices_fast_passives; on the extracted block at tt the path had not finished after 17 minutes |
| `pivtol=1e-18`, with and without `itl2=1000` | fallbacks at tt, slow_cold, fast_cold and slow_devices_fast_passives, the four corners tried |
| 2 mV steps with `itl2=1000`, fallback off | fails at slow_cold, fast_cold and slow_devices_fast_passives, the three corners tried |
| `abstol=1e-12 vntol=1e-6` for the sweep only | fallbacks at fast_cold, slow_cold and slow_devices_fast_passives |
| `rshunt=1e12` | fallbacks at fast_cold and slow_cold, and the sweep at slow_hot_low aborted |
| `klu` with `itl2=1000` | singular matrix at VREF and in the rppd units, run aborted at all four corners tried (at 0.04 V at tt) |
| path started from a transient held at 0 V (no `reset`) | no fallback at tt, but the path ended 1.7 % below the operating point in a state that violates Kirchhoff's law: 7.0 uA through R1 into the Q2 array with QB at 10 mV. An operating point started from that state's node voltages returned to the true one |

The last row shows that a path without the fallback is not proof by itself, which is why the
bench also checks every point and compares the end with the operating point. Without the
fallback and with ngspice's default of 50 iterations a point, the extracted block of a clean
clone of d00a52c gave a complete path at fast_hot and fast_hot_low (0.0001 % and 0.0002 % from
the operating point), and none at the other six corners, where a point had no solution
("too many iterations without convergence"). Each corner took 2.5 to 10 minutes. The
no_zero_state row stays on the pending list until a path converges at every corner. The ramp
settled in 21.4 us (slow_hot_low) to 38.5 us (fast_hot_low) on the same netlist, and on the
schematic without the start-up devices it never settled within its 200 us at tt, slow_cold,
fast_cold and fast_hot, where the DC path of fast_hot ended 99 % below the operating point. So
the planted fault `startup_removed` is caught by startup_time.

## Reproducible layout

KLayout wrote the build time into the GDS header and every cell, so two builds of the same
design differed in their bytes. The layout is now written with `gds2_write_timestamps` off,
and its cells in KLayout's fixed order, so the same design gives the same file in any folder
(`layout-reproducible` in `tests/layout.test`).

That alone does not give the same extracted netlist. Two runs of `signoff run
signoff/bandgap.toml --only pex` on one GDS (the build of fb8a92a) gave netlists of the same
devices and parasitics whose net pieces carry other names (`a__label5xt33` in one,
`a__label5xt46` in the other), and the sign-off's extraction is not ours to change. The options
and guards above therefore have to hold for any naming (pending row `cabin:benches:dc_paths`,
marked `tool:`).

## Net names of the extraction

signoff's extraction names the net pieces of one GDS anew on every run, and with the names the
order of ngspice's matrix changes. Which solution, or which fallback point, a poorly started
solve reaches can depend on that order. In a clean clone of 975923d the line bench's fresh
operating point at 3.3 V at slow_hot_low failed gmin and source stepping and then the transient
fallback, so its rows had no value, while two other clean clones of the same GDS passed.

What we ran on the GDS of 975923d, before NS and NCAS had labels, with one-off scripts that are
not committed:

- 123 runs of `signoff extract`, one after another (two at once write over each other), gave
  54 distinct netlists: one naming came 10 times, one 8 times and 29 once. A fixed
  `PYTHONHASHSEED` did not fix the names. So the robustness run below draws an extraction again
  when it repeats an earlier one.
- The decks of the tc, tc_wide, line, psrr and noise benches, taken from the run folders of one
  sign-off, replayed at all 8 corners on 9 distinct extractions: 360 runs, none with the
  transient fallback, an ngspice error or a guard refusal, every figure equal to four digits,
  and line regulation within 4e-6 mV/V.
- A bare operating point with signoff's headers and options at every condition where a bench
  takes a fresh solve (each corner as given, -40 C, 27 C and 175 C at its supply, 2.7 V and
  3.3 V at its temperature) on 33 distinct extractions: all 1188 converged in dynamic gmin
  stepping, none needed the fallback. With `option noopiter=0` in the control block (which
  turns `noopiter` off), the plain Newton solve converged in none of the 1188 (rppd vmax
  warnings, and VBIC's "temperature limiting function received NaN"); every one went on to
  gmin stepping and reached the same VREF.
- The Monte Carlo sample of DR32 (MOS mismatch alone, seed 6073, tt) on 10 distinct
  extractions: 1042.87 mV on every one, with and without `noopiter`, against 1086.7 mV from the
  fallback in the failing case.

The line failure at slow_hot_low was therefore not met again, nor in the robustness run below,
and no bench was changed for it.
A plain Newton first solve with nodesets, the mend that the issue proposes, was not built: Newton
without nodesets converged nowhere in 1188 points, so it would hand every point on to gmin
stepping, which resets the nodes that a nodeset sets, and there is no failing case left to
measure a nodeset against. NS and NCAS are now labelled in the layout (as A, B, C, PG, PC and X
were), so any later nodeset can name every node of the amplifier and the start-up. The Monte
Carlo bench now refuses a sample whose log shows the fallback (above), so a sample like that of
DR32 fails the mc_sigma row instead of doubling it.

### Robustness run

`make naming` (`bin/cabin naming`) runs, with `signoff sim`, every bench of
`signoff/bandgap.toml` at every corner on six distinct fresh extractions of the built GDS, then
120 fresh Monte Carlo seeds at tt with every mismatch section on (20 seeds on each of six more
extractions, seeds 1 to 6 of `--seed`), then each planted fault's copy, built as its [[fault]]
entry says, on the bench of the row that catches it at every corner, again on six extractions of
the copy. A figure whose values spread by more than 1e-4 of the largest (line regulation: 1e-4
mV/V), a row without a value where it had one in another draw, or in every draw where the
pending list does not hold it open, a guard refusal (the guards are run again on every guarded
run folder) and any log with "Transient op started" fail the run.

The run of dc6dd22 (`make naming` on a clean working tree, 6746 s; its first hour shared the 8
cores with three clean-clone CI runs, the rest had 6) passed:

| Case | Benches, each at every corner | Extractions | Figures | Widest spread over the extractions | Guard | Runs with the fallback |
|---|---|---|---|---|---|---|
| block | tc, tc_wide, line, psrr, noise, startup, mc (its 40 fixed seeds), loop | 6 (7 draws; one repeated an earlier naming) | 169 | startup_time at slow_cold, 25.3030 to 25.3033 us (0.12 of four digits); line_regulation at most 3.7e-6 mV/V apart (tt) | passed on 384 runs (tc, tc_wide, line and 40 mc samples, on each extraction) | 0 |
| 120 fresh Monte Carlo seeds at tt, every mismatch section on | mc, 20 seeds on each extraction (`--seed` 1 to 6) | 6 | 120 samples | VREF 1033.80 to 1050.56 mV | passed on 120 samples | 0 |
| copy with emitter_ratio_one | tc (row tc_box) | 6 | 24 | none, every figure equal | passed on 48 runs | 0 |
| copy with ptat_resistor_short | tc (row tc_box) | 6 (9 draws) | 24 | none, every figure equal | passed on 48 runs | 0 |
| copy with startup_removed | startup (row startup_time) | 6 | 16 | none, every figure equal | the startup bench has no guard of `bin/cabin guard`; its decks run without the fallback | 0 |

Figures of that run, each the same to the digits shown on all six extractions: tc_box 8.123 ppm/C
(tt) to 34.10 ppm/C (slow_devices_fast_passives); line_regulation 0.0002 mV/V (fast_cold) to
0.0031 mV/V (slow_hot_low), where the issue's failing clone had no value; mc_sigma 3.519 mV on
the sign-off's 40 seeds; startup_time 21.42 us (slow_hot_low) to 38.49 us (fast_hot_low);
psrr_1k 79.79 dB (slow_hot_low) to 84.98 dB (fast_cold); loop_gain 74.99 dB to 98.71 dB and phase_margin
74.96 to 77.79 degrees. The planted faults read tc_box 456.95 to 541.76 ppm/C (emitter ratio 1)
and 312.75 to 368.35 ppm/C (R1 short), and startup_time 200 us, the whole ramp (start-up
removed), at every corner, so each is caught by its row on every extraction. no_zero_state has
no value on any extraction; it is open in `signoff/pending` (issue 24 rebuilds it).

Four clean clones of dc6dd22, three sharing the 8 cores with each other and with the run above,
one held to 2 cores, ended SIGNOFF OPEN with the same open rows, and their 170 figures of the
spec step were equal to four digits (widest: startup_time at slow_cold, 25.3030 to 25.3032 us).
They built the same GDS and extracted three distinct namings of it.

### A naming that failed after the run, and the tc bench's mend

A fifth clean clone, of c990656 (dc6dd22 with documents only), held to 2 cores, ended SIGNOFF
FAIL. At slow_hot_low the tc sweep's point at -38 C met a singular matrix (at the internal base
node of one npn13G2), dynamic gmin, true gmin and source stepping failed, and the transient
fallback put VREF at 965.93 mV, 77.6 mV below the point before; the sweep then rang back onto
the true curve by about -20 C. The guard refused the run (77.63 mV/K against 2.5 mV/K), so
tc_box, supply_current and vce_tc had no value there, and signoff then counted the two tc faults
as catching nothing. The deck of that run folder, run again here with the kit's `.spiceinit`,
failed the same way, so this naming decides it. The tc bench had run on nine other namings of
the same GDS before (six in the robustness run, three in the four clones) without meeting it.

Two mends were tried on that deck, each alone: the sweep from 125 C down to -40 C, as tc_wide
sweeps, and up to 500 Newton iterations at each point of the sweep (`itl2=500`, against
ngspice's 50) with the sweep as before. Both gave 10.861 ppm/C with no fallback and a passing
guard, the figure of every other extraction. Both were then run from the tc run folders of the
six extractions of the robustness run and of the five clean clones, ten distinct namings, at
all 8 corners: 88 runs of each, none with the fallback, an ngspice error or a guard refusal,
and tc_box equal to four digits at every corner over both mends and all namings (widest:
16.8770 to 16.8771 ppm/C at slow_cold). Those runs were made with a one-off script that is not
committed. The tc bench
now carries `.option itl2=500` (`bench-tc-newton`): it leaves the sweep's direction, and with it
the tables that `scripts/box_tc.py`, the proof and the report read, as they were. Under the same
load the downward sweep took about 20 s a run against about 55 s for either upward deck, so it
is the mend to take if the run time has to come down. The line and tc_wide benches, which no
naming has failed since their guards and options came in, were not changed. The robustness run
has not been run again with the mended bench; the replay above is its tc part only.

## Run time

| Run | `make test` | sign-off spec | sign-off faults |
|---|---|---|---|
| landing run of issue 10 (025eef8, CI) | 1329 s | | |
| clean clone of 025eef8 on this machine, ended SIGNOFF FAIL | 2647 s | 1748 s | 396 s |
| clean clone of 1485b5d on this machine, SIGNOFF OPEN | 1342 s | 221 s | 409 s |
| clean clone of d00a52c on this machine, SIGNOFF OPEN | 3914 s | 1857 s | 572 s |
| three clean clones of dc6dd22 at once, beside the robustness run, sharing 8 cores, SIGNOFF OPEN | 3670 s to 3719 s | 1491 s to 1525 s | 920 s to 954 s |
| clean clone of dc6dd22 held to 2 cores (`taskset`), the other 6 busy with the robustness run, SIGNOFF OPEN | 3610 s | 1043 s | 1212 s |
| clean clone of c990656 held to 2 cores, the machine otherwise idle, SIGNOFF FAIL (tc at slow_hot_low, above) | 3035 s, stopped at the sign-off | 1043 s | 1278 s |

Most of the time before went into the startup bench's fallback at fast_hot and fast_hot_low.
A clean clone of ae21f10, which had the tolerances but neither `noopiter` nor the sweeps back,
ran the spec step in 286 s.

The clone held to 2 cores took 3610 s for `make test`, 3611 s for the whole `.ci/run`, at the
60 minutes that CI may take on a machine of 2 cores, although its neighbours may have slowed it
through the shared memory. The spec and faults steps took 2255 s of it, so a bench that the
start-up repair adds has to come with time taken elsewhere.
