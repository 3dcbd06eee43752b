# Bias

The bias cell is a beta multiplier with a 1:4 nfet pair (W=2 and W=8, L=1) and a res_high_po_0p35 resistor (L=5.2 um, about 6.9 kohm) under the wide device. Its own diode devices are the convention devices, so nbias is the gate of an nfet W=2 L=1 and pbias the gate of a pfet W=4 L=1, each carrying the core current. A block mirrors them with its own devices. Each output has a 22 um square MIM capacitor, nbias to vss and pbias to vdd.

- Start-up: a long-channel inverter senses nbias and pulls pbias down through a small nfet until nbias passes the nfet threshold. Once the core runs the whole cell draws 41 uA at tt, so the start-up branch takes well under 1 uA.
- Shutdown: en low clamps pbias to vdd and nbias to vss and holds the start-up off. The cell then draws under 7 nA (bias bench, ff at 125 C and 1.71 V).
- The core current follows mobility and the poly resistor, so it moves from 14 to 29 uA over the conditions below. Blocks that need an exact current must trim it.

## Results

bias bench (benches/bias.sp), with an nbias mirror and a pbias mirror as loads and 200 fF on each node. settle_us is the time from en rising until both nodes stay within 1% of their final values.

| Condition | settle_us | nbias_v | pbias_v | ibias_ua | bias_power_uw |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.068 | 0.874 | 0.422 | 20.4 | 73.8 |
| ss, 1.71 V, 125 C | 0.242 | 0.911 | 0.390 | 22.4 | 77.3 |
| ff, 1.89 V, -40 C | 0.114 | 0.849 | 0.479 | 18.9 | 71.6 |
| ss, 1.71 V, -40 C | 0.117 | 0.862 | 0.309 | 14.4 | 49.5 |
| ff, 1.71 V, 125 C | 0.157 | 0.914 | 0.362 | 28.7 | 99.4 |

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
