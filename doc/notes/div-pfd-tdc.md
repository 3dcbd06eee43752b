# PFD and TDC

The PFD is two static flip-flops with d tied high, clocked by buffered ref and div and cleared by their AND through a four-inverter delay. The OR of the two outputs (first) starts an eight-stage inverter chain, and the AND (second) clocks eight static samplers on the taps. The reset delay therefore sets only how long second stays high, and takes no part of the range. therm0 is the sampler on the first tap, and odd taps are read inverted because they rise when reached.

- Chain start: four inverters sit between first and tap0. Two copy the sampler clock buffers and two set the offset, so the first code step comes at about one LSB.
- Sampler clock: the true phase passes two inverters and the inverting phase an always-on transmission gate and an inverter, so both switch together (see pfd_tdc-clock-phases.md).
- Lead: pfd_tdc_arbiter takes ref and div through identical two-inverter buffers into a cross-coupled NAND latch, with matched inverters on both latch nodes. A static flop samples its output on the rising edge of the PFD reset, a few hundred ps after the later input, and holds it for the whole reference cycle.
- therm and lead change only at the sampler clock, so they are stable from at most 1.51 ns (ss) after the later edge until the later edge of the next cycle.

## Results

tdc bench (benches/tdc.sp): ref and div with 80 ps edges behind 300 ohm, skew t(div) - t(ref) stepped from -320 to +320 ps in 20 ps steps, one measured cycle per step after a cycle of the opposite sign. tdc_lsb_ps is the mean step from code 2 to the highest code reached on both sides. lead_flip_ps is bisected to 0.6 ps between -20 and +20 ps.

| Condition | tdc_lsb_ps | tdc_codes | tdc_monotonic | lead_flip_ps | code_settle_ns | Power (uW) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 36 | 7 | 1 | -0.3 | 1.09 | 71 |
| ss, 1.71 V, 125 C | 56.7 | 6 | 1 | -0.3 | 1.51 | 66 |
| ff, 1.89 V, -40 C | 30 | 8 | 1 | -0.3 | 0.81 | 76 |

The crossings (ss at -40 C, ff at 1.71 V and 125 C) have not been run on this bench.

## Open points

- Offset: the zero-skew code is 1 at tt and ff, and 0 over plus or minus 60 ps at ss. The start inverters and the NAND and NOR gates that form first and second do not track across corners, and the gates run faster when both inputs switch together, so the code that covers zero (1 at tt and ff, 0 at ss) spans two to three LSB. lead flips within 0.3 ps of zero at all three corners.
- Code 8 is reached within 320 ps only at ff (at 260 ps). At tt the code tops out at 7 and at ss at 5, because the offset takes up part of the skew range.
- The ss LSB of 56.7 ps is close to the 60 ps limit.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
