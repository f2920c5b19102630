# Bandgap layout

We draw the whole `bandgap` block from the design JSON with the SG13_dev PCells. From the project root:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bandgap.py \
    -rd design=tests/cases/bandgap.start.json -rd out=build/gds/bandgap.gds
```

## Floorplan

The npn13G2 array fills the bottom of the block, with a ptap column every four units. Everything else is packed into rows above it. Each MOS group is one block (the PG mirror, the input pair, the load pair, the second stage and each start-up device), and so are the rppd bank and each cmim. The blocks go in tallest first, each into the first row with room. A group wider than a row is cut into pieces that follow each other in order.

Rows face down and up in turn, so two rows share one channel of Metal3 tracks, one track per net. A cmim in a row that faces down is turned over. Metal4 spines on the left join the nets that use several channels, and every probed net is labelled on one of its tracks.

The row width is found by trial. We build the block for widths from the widest single block upwards in 5% steps and keep the smallest area, where an aspect ratio above 1.25 counts as extra area. The HBT array is then widened up to the widest row.

## Devices

A MOS is drawn with `ng` set to the group's `fingers` field, or 1 where the field is absent. As in the sg13_hv models, `w_um` is the total width over all fingers. The gates of a multi-finger device are joined by a poly bar along their heads, the sources by a Metal1 comb on the far side and the drains by a Metal2 bar across the fingers. A single-finger device at least 1.5 um wide, with a gate at least twice as long as it is wide, stands on end, so a mirror of long devices stays narrow.

## Well ties

Every MOS block has a tie strip on the side away from its channel (ntap1 inside the NWell for PMOS, ptap1 for NMOS). A block taller than 15 um gets a second strip on the channel side, and one taller than 30 um also gets tap columns between its devices, no more than 20 um apart. This keeps every active within the 20 um of LU.a and LU.b. A flat finger wider than 34 um is refused, because strips on both sides no longer reach its middle.

## Cascoded mirror

A design with a `cascode` section is drawn with the cascoded mirror, as in the netlist. The mirror units P0 to P4 form one group, their cascode units P1C to P3C (and P4C where the tail is cascoded) another, and PB, PD and P5 a third, all in NWells tied to VDD. N5 and NC form a group among the NMOS rows, as do S4 and S7 of the start-up. The nets between a mirror unit and its cascode (HA, HB, HC and HT), the cascode gate line PC and the bias nets NS and PM each get a track like any other net, and PC is labelled. Each MOS carries its body net, which is VDD for every PMOS of this block. Without a `cascode` section the mirror is one group on PG, as in the first block.

## Compensation

Each entry of `compensation` is one cmim: `output` from O1 to VSS, `supply` from VDD to PG and `miller` from O1 to PG. Any of them may be left out, but not all.

## Bypass branch

A design with a `bypass` section has R2 tapped where the netlist puts net TAP, on the strap of the unit boundary that lies `tap_units` units above node C. The pin sits in the middle of that strap, and TAP is labelled with the other probed nets.

An npn13G2 bypass is one more unit of the HBT array, placed after Q1, Q2 and Q3, so it lands in the top row. Its base leaves the unit to the left on Metal1 and its emitter rises on Metal2 at the unit's right edge, each to a Metal3 track and Metal4 column of its own. The emitter rail of that row stops short of the unit on both sides. The part on the left stays on VSS through a Metal2 link at the first tap column to the rail below, so the array always keeps a row under the bypass unit. We draw a single bypass HBT and refuse a larger `count`.

An sg13_hv_nmos bypass is a MOS group of its own in an NMOS row, `count` devices with one finger each, as in the netlist.
