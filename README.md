# cabin-ref

cabin-ref designs `bandgap`, a first-order SiGe HBT bandgap reference on IHP SG13G2 with
bypass compensation, and `cabin`, the Tcl tool that turns the specification in
`spec/bandgap.yaml` into a sized, simulated and laid-out block.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V, 3.3 V nominal |
| VSS | ground | substrate and ground |
| VREF | output | about 1.04 V, for loads that draw no DC current, such as a MOS gate, because the output resistance is about R2 (benches load it with 2 pF) |

The core mirrors one PMOS gate line (PG) into three legs. Leg A feeds K unit currents into Q1
(M1 diode-connected npn13G2), leg B feeds one unit through the PTAT resistor R1 into Q2
(N x M1 instances), and leg C feeds one unit through R2 into Q3 (M3 instances), so that
VREF = VBE3 + I R2. Every mirror unit (P1 to P3, the amplifier's tail P4 and the bias units P5
and P6) has a cascode unit below it on the gate line PC, so the legs see the same VSD. A split
bypass npn13G2 (collector on VREF, emitter on node C, base on a tap of R2) steals some of leg
C's current at the hot end, where the arrays' collector-substrate leakage lifts VREF. Every HBT
is a single-emitter instance, repeated rather than multiplied, because the kit's mismatch model
gives each instance one area factor. The design notes and the review table are in `doc/`.

The error amplifier is a folded cascode whose output is PG itself, so the mirror gates and the
capacitor CS from VDD to PG form the loop's dominant pole. Its PMOS pair (MA on node A, MB on
node B, body on TAIL) folds into the NMOS sinks NFA and NFB, with the NMOS cascodes NCA and NCB
above them and a cascoded PMOS mirror (LA, LB, LAC, LBC) from VDD closing the load. The input
whose node falls more when PG rises goes to the load's diode side (FA), which the sizing derives
from the core (B, because R1 sits above Q2). The bias diodes PD (on PC) and NK (on NCAS, the
folding cascodes' gate) take their current from the unit P6 and from NC, a copy of the sinks'
diode N5. A start-up circuit pulls PG and PC down while node A is low, and does not let go at
125 C with ss devices, hbt bcs and res and cap wcs at the top of the supply range (see
`signoff/pending`).

| Design key | Devices | Connection |
|---|---|---|
| `mirror` (tail_units, bias_units) | P1 to P6 | source on VDD, gate on PG, drain on the head nets HA, HB, HC, HT, and on NS and NCAS |
| `cascode` | P1C to P4C | gate on PC, drain on A, B, VREF and TAIL |
| `pair` (units, body, diode_input) | MA, MB | sources on TAIL, drains on FA (the diode_input side) and FB |
| `sink` (units) | NFA, NFB, N5, NC | gate on NS |
| `fold` | NCA, NCB | gate on NCAS, drains on XA and PG |
| `load`, `load_cascode` | LA, LB, LAC, LBC | gates on XA and PC |
| `bias.pc`, `bias.ncas` | PD, NK | diodes on PC and NCAS |
| `startup` (pullup, sense, pulldown) | S1 to S4 | S2 senses node A, S3 and S4 pull PG and PC down |
| `compensation.supply` | CS | VDD to PG |

`cabin size` sizes the core and the bypass branch from the specification and the tool's own
characterisation of the kit (`doc/equations.md`, "Sizing"), and then the amplifier, the mirror,
their cascodes and the supply capacitor by gm/ID from our own tables: the least gate area whose
MOS matching terms (printed one by one, each with the noise of the same device group at VREF
from 10 Hz to 100 kHz beside it, `doc/equations.md`, "Amplifier noise") fit what the HBT and
resistor terms leave of the 3.3 mV target, with the loop gain by hand above 68 dB and every
device's room above its saturation voltage at every corner and temperature printed. The
start-up keeps hand-picked sizes (`spec/startup.json`), and `signoff/pending` lists what is
still open. The folded design is kept as a test case (`tests/cases/bandgap.folded.json`).

| Command | Reads | Writes |
|---|---|---|
| `cabin characterise` | spec | `build/char/`: sweep tables (CSV), `fits.json` and the MOS Pelgrom constants in `mos.json`, with each fit's residual printed |
| `cabin fit` | `build/char/` tables | `build/char/fits.json` again, without new sweeps |
| `cabin predict -design D -corner C` | design, `build/char/`, corners of `signoff/bandgap.toml` | `build/predict/C.json`: VREF(T), box TC and the model-window flags |
| `cabin size` | spec, `build/char/`, corners of `signoff/bandgap.toml` and `spec/crossings.toml`, `spec/startup.json` | `build/design/bandgap.json`: array, resistor counts, G, bypass tap and device, amplifier sizes, predicted box TC at every corner, matching terms and beside them the noise of the same device groups from 10 Hz to 100 kHz (flicker and whole device, from `.noise` runs of one unit of each group at tt, 27 C under `build/run/noise_*`), the leg C overshoot bound |
| `cabin proof` | design, `cells/bandgap.spice`, `build/char/` | prediction against ngspice on the schematic, and self-heating |
| `cabin report` | `build/design/bandgap.json`, the sign-off's `spec/values.csv` and extracted netlist | predicted box TC beside the extracted block's at every corner, with the tc bench run on the extracted netlist at the two crossings of `spec/crossings.toml` |
| `cabin matching` | netlist extracted by signoff, sizing terms of `build/design/bandgap.json` | `build/matching/split.json`: VREF sigma over 200 seeds for each device group, against the predicted terms |
| `cabin netlist` | design | `cells/bandgap.spice` |
| `cabin layout` | design | `build/gds/bandgap.gds` |
| `cabin guard -bench B [-dir D] [-log L]` | a run folder of the tc, tc_wide, line or mc bench (default `$SIGNOFF_DIR`, log `run.log`) | the guard's figures, or exit 1 when the sweep left the true curve or an operating point came from ngspice's transient fallback (`doc/dc_paths.md`); signoff runs it after each run of those benches |
| `cabin naming [-extractions N] [-seeds N] [-benches B,...] [-faults F,...]` | `signoff/bandgap.toml`, the built design and layout | `build/naming/`: every bench at every corner on N fresh extractions (6 by default), each planted fault's copy on the bench of its row, and fresh Monte Carlo seeds (120), compared figure by figure, each figure printed with its lowest and highest value and each case with its guarded runs; exit 1 when a figure differs beyond four digits (line regulation 1e-4 mV/V), a row has no value, a guard refuses or a run needed the transient fallback |
| `cabin equilibria [-netlist N]` | design (or netlist N), corners tt, slow_cold and fast_cold of `signoff/bandgap.toml` | `build/equilibria/equilibria.json`: the equilibria with PG broken at the leg gates, with and without the start-up |

## Set-up

    make          # characterisation, sizing, netlist and layout from spec/bandgap.yaml
    make proof    # the prediction against ngspice on the schematic
    make test     # make, then signoff run signoff/bandgap.toml, the box TC recomputed
                  # from the tc bench's table at tt, the prediction against the extracted
                  # block, and the unit tests
    make matching # VREF sigma by device group over 200 seeds on the extracted block (not in CI)
    make loop-crossings  # the loop bench at the two crossings of spec/crossings.toml (not in CI)
    make naming   # every bench and planted fault on six fresh extractions (not in CI)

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
| `benches/` | ngspice decks that signoff runs, and two command benches that run their own decks on the netlist signoff gives them: `loop.tcl`, the loop gain with the loop broken at PG, and `startup.tcl`, the ramp from all nodes at zero (`startup.sp`) and the DC path of VDD from 0 V (`startup_dc.sp`), judged point by point. The tc, tc_wide and line decks also take a fresh operating point, and tc_wide solves its range along a second path, for the guard |
| `signoff/` | configuration, the locked copy of the limits, the pending list |
| `scripts/` | `box_tc.py`, the box TC recomputed from a tc bench table with numpy |
| `tests/` | tcltest suites, pytest cases, `cases/` (own inputs), `fixtures/` (tables recorded from sign-off runs), `faults/` |
| `doc/` | the equations and the characterisation, the DC paths of the benches and their solver options, design review table |
