# Fine bank memory

The off-mode step of the loop bench showed the transistor ring drifting away at ss while the model, fed the same TDC codes, came back (model_agreement, sign-off run of 379643c). The ring's frequency in each reference cycle of that run, against the DCO's static frequency at the code applied in the cycle, rose steadily over the run, from -0.15 to +1.92 MHz in 13 cycles, and at tt it crept up by about 0.6 MHz over the four cycles after each code change. The loop sees that as a code-dependent memory that no static table can follow.

## Cause

Each fine load is an nfet gate on a ring node with its source and drain on a node that a switch ties to vss when the bit is 1. When the bit is 0 the first cut left that node floating, to keep the switch's junction off the ring. The floating node is then pumped by the ring's swing through the load's gate and settles over hundreds of nanoseconds, and the load's capacitance follows it.

A scratch deck of the DCO with its own loads (schematic, at the headers of the sign-off run of 379643c; first cut from that commit, changed bank from 41eb72a) (clkbuf into 200 fF, div2), with the fine code stepped at 40 ns and the frequency read in 10 ns windows, shows it directly:

| Run (schematic) | Step | Frequency after the step | Load node of bit 5 |
|---|---|---|---|
| first cut, tt | 63 to 64 | 997.79 MHz, then up to 999.19 MHz at 220 ns | 0.43 V, wandering to 0.07 V |
| first cut, ss | 71 to 72 | 999.91 MHz, then up to 1000.93 MHz at 220 ns | 0.50 to 0.60 V |
| held nodes, unit switches, tt | 63 to 64 | 1007.04 MHz, within 0.5 MHz to 220 ns | 1.80 V |
| held nodes, unit switches, ss | 71 to 72 | 1009.33 MHz, within 0.75 MHz to 220 ns | 1.71 V |

With the nodes held, what is left moves in steps of about 0.2 MHz with no trend, the size by which the ring's frequency moves at half the time step (the loop convergence note), so we take it as the deck's numerical accuracy rather than memory.

The floating nodes also set the bank's differential nonlinearity. Read at 20 ns from the operating point, the step from code 63 to 64 at tt was 1.32 MHz against 0.63 MHz a code on average, and the low bits weighed 0.50 to 0.58 ps of period a load against 0.63 for the high ones.

## Fix

- A minimum pfet from each load node to vdd, gated by the bit, holds the node at vdd when the bit is 0, which turns the load's channel off. The switch and the pull-up form an inverter driving the load's channel.
- With the nodes held, a pull-up of one minimum device per node made bit 6 weigh 0.841 ps of period a load against 0.80 to 0.82 for the others, since one pull-up holds 21 loads less firmly than one. The step from 63 to 64 was then 3.1 MHz. Every load now has its own minimum switch and pull-up, repeated by m with the load, so each bit is the same unit repeated.

At band 10 and tt the static steps from 62 to 65 are now 0.79, 0.82 and 0.80 MHz, against a mean fine gain of 0.815 MHz a code. The fine gain is about 30% higher than the first cut's (0.63 MHz at tt), since a held load is further off than a floating one, and the whole bank moves the frequency by 103.5 MHz instead of 79.3.

## Effect on the dco and output benches

From `signoff sim signoff/telsil.toml dco` and `output` on commit 41eb72a (schematic), against the sign-off run of 379643c (schematic):

| Condition | f_high (GHz) | overlap (%) | fine LSB (MHz) | duty (%) |
|---|---|---|---|---|
| tt | 1.448 (1.408) | 66.2 (52.5) | 0.862 (0.633) | 50.43 |
| ss | 1.148 (1.111) | 51.8 (40.3) | 1.209 (0.876) | 50.97 |
| ff | 1.830 (1.804) | 71.2 (57.7) | 0.647 (0.574) | 50.37 |

f_low is unchanged, since every load is on at the slowest code.

The pull at tt moved with the lighter ring at the locking code: beta 0.369 early and 0.223 late against 0.476 and 0.182, zero at -8.7 ps against -4.0 ps, capture range 515 ps against 474 ps, one stable zero (dco bench at tt through signoff sim on commit 41eb72a, schematic, 2.70 CPU minutes). The pull at the other corners was not run before the sign-off run.
