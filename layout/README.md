# Bandgap layout

We draw the whole `bandgap` block from the design JSON with the SG13_dev PCells. From the project root:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bandgap.py \
    -rd design=tests/cases/bandgap.folded.json -rd out=build/gds/bandgap.gds
```

## Floorplan

The npn13G2 array fills the bottom of the block, with a ptap column every four units. Everything else is packed into rows above it. Each MOS group of the table below is one block, and so are the rppd bank and the cmim. The blocks go in tallest first, each into the first row with room. A group wider than a row is cut into pieces that follow each other in order.

Rows face down and up in turn, so two rows share one channel of Metal3 tracks, one track per net. A cmim in a row that faces down is turned over. Metal4 spines on the left join the nets that use several channels. Each of the nets VDD, VSS, VREF, A, B, QB, C, PG, PC, TAIL, FA, FB, XA, X and TAP is labelled on one of its tracks, which covers every net that a bench probes.

The row width is found by trial. We build the block for widths from the widest single block upwards in 5% steps and keep the smallest area, where an aspect ratio above 1.25 counts as extra area. The HBT array is then widened up to the widest row.

## Devices

The devices and nets are exactly those of the netlist that `cabin netlist` writes for the same design.

| Group | Devices | Design key | Body |
|---|---|---|---|
| mirror | P1 to P4 (heads HA, HB, HC, HT), P5, P6 | `mirror` | VDD |
| leg cascodes | P1C to P4C, gate PC | `cascode` | VDD |
| input pair | MA, MB | `pair` | `pair.body` |
| load | LA, LB and their cascodes LAC, LBC | `load`, `load_cascode` | VDD |
| PC diode | PD | `bias.pc` | VDD |
| start-up pull-up | S1 | `startup.pullup` | VDD |
| sinks | NFA, NFB, N5, NC | `sink` | VSS |
| folding cascodes | NCA, NCB, gate NCAS | `fold` | VSS |
| NCAS diode | NK | `bias.ncas` | VSS |
| start-up sense | S2 | `startup.sense` | VSS |
| start-up pull-downs | S3 on PG, S4 on PC | `startup.pulldown` | VSS |

P1 has `hbt.K` units and P4 has `mirror.tail_units`, each with a cascode unit below it. P5, P6, N5 and NC have `mirror.bias_units` units, and NFA and NFB have `sink.units` each. The sinks share one group so that the current copies of NS sit together, and P5 and P6 sit in the mirror for the same reason. `pair.diode_input` names the input whose drain is FA, the load's diode side.

A MOS is drawn with `ng` set to the group's `fingers` field, or 1 where the field is absent. As in the sg13_hv models, `w_um` is the total width over all fingers. The gates of a multi-finger device are joined by a poly bar along their heads, the sources by a Metal1 comb on the far side and the drains by a Metal2 bar across the fingers. A single-finger device at least 1.5 um wide, with a gate at least twice as long as it is wide, stands on end, so a mirror of long devices stays narrow.

## Well ties

Every MOS block has a tie strip on the side away from its channel (ntap1 inside the NWell for PMOS, ptap1 for NMOS). A block taller than 15 um gets a second strip on the channel side, and one taller than 30 um also gets tap columns between its devices, no more than 20 um apart. This keeps every active within the 20 um of LU.a and LU.b. A flat finger wider than 34 um is refused, because strips on both sides no longer reach its middle.

## Input pair well

Every PMOS group sits in an NWell of its own, tied to its body net. The input pair's body is `pair.body`, which is TAIL in `tests/cases/bandgap.folded.json`, so the pair's ntap1 strips go to TAIL and not to VDD. NW.b1 asks for 1.8 um between NWells on different nets. The 3 um gap between blocks of a row and the 1 um channel margins above and below each row keep at least 2 um. With `pair.body` at VDD the pair's well is tied to VDD like the others.

## Compensation

The only capacitor is `compensation.supply`, the cmim CS from VDD to PG. Any other entry of `compensation` is refused.

## Bypass branch

A design with a `bypass` section has R2 tapped where the netlist puts net TAP, on the strap of the unit boundary that lies `tap_units` units above node C. The pin sits in the middle of that strap, and TAP is labelled with the other probed nets.

An npn13G2 bypass is one more unit of the HBT array, placed after Q1, Q2 and Q3, so it lands in the top row. Its base leaves the unit to the left on Metal1 and its emitter rises on Metal2 at the unit's right edge, each to a Metal3 track and Metal4 column of its own. The emitter rail of that row stops short of the unit on both sides. The part on the left stays on VSS through a Metal2 link at the first tap column to the rail below, so the array always keeps a row under the bypass unit. We draw a single bypass HBT and refuse a larger `count`.

An sg13_hv_nmos bypass is a MOS group of its own in an NMOS row, `count` devices with one finger each, as in the netlist.
