# Late side of the pull curve

## Cause

The injection switch shorts a to b. Before the crossing, a is falling and b is about to rise, so a pulse pulls both edges along and advances the ring over the whole of a's fall. After the crossing, a is held low by its pull-down while c is high, and only b's rise can be slowed. Once c starts to fall, a pulse pulls a up into its next rise and advances the ring instead. The late lobe therefore ends about one stage after the crossing, close to where the c-gated series device turns off, while the early lobe is nearly two stages wide.

At 125 C the late stage is shorter, because b rises sooner after a falls (a-to-b delay of 173 to 180 ps at 125 C against 190 ps at tt and ff and 203 ps at ss -40 C, dco bench waveforms of the first cut). With both series devices at 2.4 um the dco bench gave these betas:

| Condition | beta_early | beta_late |
|---|---|---|
| tt | 0.47 | 0.18 |
| ss | 0.30 | 0.076 |
| ff | 0.27 | 0.36 |
| ss, -40 C | 0.41 | 0.38 |
| ff, 1.71 V, 125 C | 0.27 | 0.057 |

## Attempts

Unless a row says otherwise, each attempt was a scratch copy of the dco bench's pull section at ss (band 3, fine 53), with an ideal 125 ps pulse from a source in place of pulse_gen and 40 pulses over four periods. The first cut read 0.30 early and 0.09 late there, and its f_high at ss was 1.136 GHz in a scratch period run at band 0 and fine 0.

| Attempt | beta_early | beta_late | Outcome |
|---|---|---|---|
| Series order swapped, c-gated device on a (pulse_gen, 20 pulses) | 0.42 | 0.24 | tt fell to 0.19 late |
| Swapped, c-gated device at 4.8 um | 0.49 | 0.14 | two stable zeros |
| Swapped, c-gated device at 7.2 um | 0.59 | 0.12 | early over 0.5 |
| c-gated device at 7.2 um in place | 0.45 | 0.27 | f_high at ss 1.068 GHz, 1.086 GHz with a 400 um header |
| c-gated device at 4.8 um in place | 0.44 | 0.18 | f_high at ss 1.101 GHz |
| c-gated device at 6.0 um, b diffusion shared | 0.45 | 0.22 | f_high at ss 1.091 GHz |
| Gate of the c-gated device from c through two inverters (seven sizings, switch 2.4 to 9.6 um) | 0.00 to 0.32 | 0.06 to 0.19 | early lobe cut short, advancing lobe of 20 to 26 ps at +200 to +350 ps |
| PMOS series device gated by inverted c | 0.01 | 0.03 | neither lobe over 7 ps |
| XMI at 4.8 um | 0.41 | 0.17 | early grows faster than late |
| XMI and the c-gated device at 4.8 um | 0.51 | 0.20 | early over 0.5 |
| 10 fF on abgate | 0.32 | 0.12 | little change |
| Third series device gated by inverted a | 0.03 to 0.04 | 0.09 to 0.15 | the early lobe comes from pulses while a is still high |
| c-gated device 4.8 um with a shared b diffusion, XMI 2.4 um (dco bench) | 0.38 | 0.15 | tt 0.53 and 0.40, ff 0.49 and 0.33, ss -40 C 0.52 and 0.49, ff 1.71 V 125 C 0.31 and 0.12 |
| Hold path (below) at 2.4 um on the first cut | 0.30 | 0.17 | the advancing region past +200 ps turns into a retarding one |
| Gate of the c-gated device 0.25 V below c (ideal source) | 0.22 | 0.05 | the advancing bump goes, and the late lobe shrinks with it |
| Hold path at 2 um with minimum inverters, c-gated device 4.8 um, XMI 2.0 um | 0.38 | 0.18 | 0.23 late at ff 1.71 V 125 C, but a 2.4 ps advancing bump at +243 ps gives a second stable zero |
| Same, hold path at 4 um | 0.35 | 0.25 | bump down to 1.75 ps, still a second stable zero |
| Same, hold path at 5 and 6 um | 0.40 | 0.19 | one stable zero, 0.38 and 0.40 at tt, but f_high at ss 1.099 GHz |

The hold path is a pair of NMOS from abgate to ground, gated by inj and by an inverter of a, with the same dummies on the other two switch nodes. While a is low it holds a down, so a pulse that arrives as c falls retards the ring instead of advancing it. It was also run on the dco bench with the c-gated device at 3.6 um and XMI at 2.4 um, which brings f_high at ss back to 1.115 GHz:

| Condition | beta_early | beta_late | Stable zeros | Capture range |
|---|---|---|---|---|
| tt | 0.35 | 0.35 | 1 | 572 ps |
| ss | 0.31 | 0.16 | 1 | 575 ps |
| ff | 0.86 | 0.48 | 1 | 857 ps |
| ss, -40 C | 0.25 | 0.30 | 2 | 551 ps |
| ff, 1.71 V, 125 C | 0.22 | 0.16 | 2 | 542 ps |

At ff its 50 ps late pull held the 105 ps walk of the bench's pulses for two pulses at a time, so only two points fell within 150 ps before the zero. At ss -40 C a 2.6 ps advancing bump at +250 ps made a second stable zero, and a smaller one did the same at ff 1.71 V 125 C. The DCO drew 3.94 mW at ff. With the hold path at 7 and 8 um the bump at ss -40 C stayed at 2.4 ps (scratch pull, ideal pulse, 0.38 early and 0.47 late), so it does not come from the hold path's strength. The hold path was not kept, but with the bump removed it is the most promising path left.

The gated buffers show why the direct c gate stays. The early lobe starts while c is still rising, when the c-gated device already conducts because its source sits on b near ground. A full-swing gate from an inverter opens only once c passes the inverter's threshold, and it closes later on c's fall, into the advancing region.

## Fix

The c-gated device and its two dummies went to 4.8 um, as two 2.4 um fingers around a shared diffusion on the ring node, so that node carries one finger's junction. XMI and its dummies went to 2.0 um, which holds the early side near 0.5 at the cold corners. The dco bench then gave:

| Condition | beta_early | beta_late | Zero | Capture range | f_high | DCO power at lock |
|---|---|---|---|---|---|---|
| tt | 0.48 | 0.18 | -4.0 ps | 474 ps | 1.408 GHz | 2.86 mW |
| ss | 0.49 | 0.21 | -4.6 ps | 489 ps | 1.111 GHz | 2.11 mW |
| ff | 0.45 | 0.29 | -1.3 ps | 523 ps | 1.804 GHz | 3.85 mW |
| ss, -40 C | 0.55 | 0.43 | -16.1 ps | 530 ps | 1.225 GHz | 2.18 mW |
| ff, 1.71 V, 125 C | 0.25 | 0.11 | 14.8 ps | 436 ps | 1.307 GHz | 2.44 mW |

Every condition keeps one stable zero. beta_late rose from 0.076 to 0.21 at ss and from 0.057 to 0.11 at ff 1.71 V 125 C, but the fix is partial: beta_late stays under 0.2 at ff 1.71 V 125 C and, by the bench's sampling, at tt, and beta_early passes 0.5 at ss -40 C. f_high at ss fell from 1.139 to 1.111 GHz, and the DCO stayed at 2.86 mW at tt and 3.85 mW at ff. The scratch pull at ss with the same cells and 40 pulses read 0.35 early and 0.21 late.

The figures scatter with where the bench's 20 pulses fall. Only three or four of them lie within 150 ps of the zero, so one point moving across the window's edge moves beta by up to 0.2. With XMI at 2.4 um the same bench read 0.53 and 0.40 at tt, because its third late point fell at 150.3 ps and was left out. A step under 20 ps near the zero would settle this, at more CPU time than the bench's budget allows with pulse_gen in the circuit. A walk of 3/19 of a period (158 ps), which would put 19 pulses on a 53 ps grid, locked into a six-pulse orbit at ss instead, because six steps fall 53 ps short of a period and one pulse on the early lobe makes that up. The bench keeps its 105 ps step, where the nearest orbits need more than the largest pull of the kept design.

A wider c-gated device helps further only at a cost to f_high at ss, which now has 1% of margin. The remaining paths are a gate signal that opens with c but closes earlier at 125 C, or a shorter pulse at the hot corners.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names. The dco bench figures come from `signoff sim signoff/telsil.toml dco --corner tt,ss,ff`.
