# Bandgap layout

We draw the whole `bandgap` block from the design JSON with the SG13_dev PCells. From the project root:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bandgap.py \
    -rd design=spec/bandgap.start.json -rd out=build/gds/bandgap.gds
```

The block has three rows. The PMOS devices sit at the top in one NWell under an ntap strip, the rppd chains, the NMOS devices and the two cmim form the middle row, and the npn13G2 array with a ptap column every four units fills the bottom. Each channel between two rows holds one Metal3 track per net, and Metal4 spines on the left join the nets that use both channels.
