# cabin-ref

cabin-ref designs `bandgap`, a first-order SiGe HBT bandgap reference on IHP SG13G2 with
bypass compensation, and `cabin`, the Tcl tool that turns the specification in
`spec/bandgap.yaml` into a sized, simulated and laid-out block.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V, 3.3 V nominal |
| VSS | ground | substrate and ground |
| VREF | output | about 1.04 V, for high-impedance loads (benches load it with 2 pF) |

The core mirrors one PMOS gate line (PG) into three legs. Leg A feeds K unit currents into Q1
(M1 diode-connected npn13G2), leg B feeds one unit through the PTAT resistor R1 into Q2
(N x M1 instances), and leg C feeds one unit through R2 into Q3 (M3 instances), so that
VREF = VBE3 + I R2. A two-stage error amplifier (PMOS input pair with an NMOS mirror load,
then an NMOS common-source stage that sinks the current of the diode-connected P0) forces
V(A) = V(B). A split bypass npn13G2 (collector on VREF, emitter on node C, base on a tap of R2)
steals some of leg C's current at the hot end, where the arrays' collector-substrate leakage
lifts VREF. A start-up circuit pulls PG down while node A is low. Every HBT is a single-emitter
instance, repeated rather than multiplied, because the kit's mismatch model gives each instance
one area factor. The design notes and the review table are in `doc/`.

A design with a `cascode` section gets a cascoded mirror instead. Every unit of P1 to P3 has a
cascode unit of its own below it, so legs A, B and C see the same VSD, while P0 stays a plain
diode. The cascode gates share net PC, which the diodes PB (a copy of a
mirror unit) and PD (a copy of a cascode unit) hold at VDD - VSG - VSG(cascode), so the main
units' VSD equals P0's VSG and the cascodes' body effect drops out. Their current comes from a
mirror unit of its own (P5) through the nFET diode N5, which NC repeats. The start-up then
senses VREF instead of node A, pulls PC down beside PG, and charges O1 through S7. Without a
`cascode` section the netlist is the simple mirror above, which is what the sized design holds
today. `bin/cabin amplifier` searches a cascoded amplifier by gm/ID for the sized core and
chooses its compensation on our own loop-gain runs; that design is a study and is not adopted
(`doc/design_review.rst`, DR3).

| Design key | Devices | Connection |
|---|---|---|
| `cascode` (device, w_um, l_um, fingers, tail_units) | P1C to P3C, one per mirror unit, and PD | drain on A, B or VREF, gate on PC, source on HA, HB or HC |
| `cascode.tail_units` | P4C, one per tail unit | 0 leaves the tail plain, `mirror.tail_units` cascodes it through HT, other values are refused |
| `bias.sink` | N5, NC | N5 a diode on NS fed by P5; NC from PC to VSS, gate on NS |
| `startup.charge` | S7 | VDD to O1, gate on X |
| `compensation.output` | CO | O1 to VSS |
| `compensation.supply` | CS | VDD to PG |
| `compensation.miller` | CM | O1 to PG |

Each capacitor is optional, but at least one must be given.

`cabin size` sizes the core and the bypass branch from the specification and the tool's own
characterisation of the kit (`doc/equations.md`, "Sizing"), and computes the loop gain of the
amplifier by hand from our own gm/ID tables. The amplifier, mirrors, start-up circuit and
compensation are still at hand-picked sizes (`spec/amplifier.json`), which the sizing copies
into the design, and `signoff/pending` lists what is still open. The starting design of the
first whole block is kept as a test case (`tests/cases/bandgap.start.json`).

| Command | Reads | Writes |
|---|---|---|
| `cabin characterise` | spec | `build/char/`: sweep tables (CSV), `fits.json` and the MOS Pelgrom constants in `mos.json`, with each fit's residual printed |
| `cabin fit` | `build/char/` tables | `build/char/fits.json` again, without new sweeps |
| `cabin predict -design D -corner C` | design, `build/char/`, corners of `signoff/bandgap.toml` | `build/predict/C.json`: VREF(T), box TC and the model-window flags |
| `cabin size` | spec, `build/char/`, corners of `signoff/bandgap.toml` and `spec/crossings.toml`, `spec/amplifier.json` | `build/design/bandgap.json`: array, resistor counts, G, bypass tap and device, predicted box TC at every corner, matching terms, the leg C overshoot bound |
| `cabin proof` | design, `cells/bandgap.spice`, `build/char/` | prediction against ngspice on the schematic, and self-heating |
| `cabin report` | `build/design/bandgap.json`, the sign-off's `spec/values.csv` and extracted netlist | predicted box TC beside the extracted block's at every corner, with the tc bench run on the extracted netlist at the two crossings of `spec/crossings.toml` |
| `cabin matching` | netlist extracted by signoff, sizing terms of `build/design/bandgap.json` | `build/matching/split.json`: VREF sigma over 200 seeds for each device group, against the predicted terms |
| `cabin netlist` | design | `cells/bandgap.spice` |
| `cabin layout` | design | `build/gds/bandgap.gds` |
| `cabin guard -bench B [-dir D] [-log L]` | a run folder of the tc, tc_wide or line bench (default `$SIGNOFF_DIR`, log `run.log`) | the guard's figures, or exit 1 when the sweep left the true curve (`doc/dc_paths.md`); signoff runs it after each run of those benches |
| `cabin equilibria [-netlist N]` | design (or netlist N), corners tt, slow_cold and fast_cold of `signoff/bandgap.toml` | `build/equilibria/equilibria.json`: the equilibria with PG broken at the leg gates, with and without the start-up |

## Set-up

    make          # characterisation, sizing, netlist and layout from spec/bandgap.yaml
    make proof    # the prediction against ngspice on the schematic
    make test     # make, then signoff run signoff/bandgap.toml, the box TC recomputed
                  # from the tc bench's table at tt, the prediction against the extracted
                  # block, and the unit tests
    make matching # VREF sigma by device group over 200 seeds on the extracted block (not in CI)

`make test` ends with the unit tests' line "N passed, N failed" (pytest runs just before
them). `.ci/run` installs or checks every tool and runs `make test` with an empty HOME.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib (yaml, json, tcltest, math::linearalgebra) | the `cabin` tool and its tests |
| ngspice 45 | every simulation, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside each deck |
| KLayout 0.30 with the kit's SG13_dev PCells | the layout (`klayout -zz -r layout/bandgap.py`) |
| IHP SG13G2 0.3.0 under `PDK_ROOT` | models, PCells and rule decks |
| `signoff` | the sign-off: DRC, LVS, extraction and the specification rows over corners and mismatch |
| python3 with numpy and pytest | independent checks in `scripts/` and their tests |

`signoff` is a required tool of the machine, not part of this repository. Only its last line
SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`, which CI prints at the end.

## Layout of the repository

| Path | Contents |
|---|---|
| `bin/cabin`, `lib/cabin/` | the tool |
| `spec/` | the specification, the two unlocked crossings, and the amplifier sizes picked by hand |
| `cells/` | generated SPICE schematic (committed; the first line says so) |
| `layout/` | KLayout Python glue |
| `benches/` | ngspice decks that signoff runs, and `loop.tcl`, the loop-gain bench (a command bench that breaks the loop in the netlist signoff gives it). The tc, tc_wide and line decks also take a fresh operating point, and tc_wide solves its range along a second path, for the guard |
| `signoff/` | configuration, the locked copy of the limits, the pending list |
| `scripts/` | `box_tc.py`, the box TC recomputed from a tc bench table with numpy |
| `tests/` | tcltest suites, pytest cases, `cases/` (own inputs), `fixtures/` (tables recorded from sign-off runs), `faults/` |
| `doc/` | the equations and the characterisation, the DC paths of the benches and their solver options, design review table |
