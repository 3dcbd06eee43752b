# DCO supply sensitivity

The datasheet gives the DCO's frequency sensitivity to its supply beside the delay line's, as the design review asks in its section "Review of the calibrated loop". The dco bench now prints it as dco_supply_mhz_per_mv at every corner it runs.

## How the bench reads it

- After the lock code's period, the deck's first circuit, the one without pulse_gen, runs twice more at the lock band and fine code, once 10 mV below the corner's supply and once 10 mV above. The figure is the frequency difference over the 20 mV between them.
- Each run starts from its own operating point, so the figure is the static sensitivity. A supply step within one run would read the bias's settling as well.
- The ring's start kicks the bias, and over the first 6 ns the frequency sits about 2 MHz above its settled value. The post script therefore reads the frequency from 10 to 18 ns, over an even number of periods, since div2 loads alternate cycles differently.
- The tests in tests/test_dco_post.py hold a known answer of 1.000 MHz/mV and fail on a missing, garbled or short run.

## The bias and the code lines

The figure includes the bias's own supply movement. The bias, the DCO, clkbuf and div2 all sit on the moved supply, as on the chip. pbias follows the supply through the beta multiplier, rising 19 mV over the 20 mV between the runs at tt, so the header's gate drive stays nearly constant and the ring's own supply follows the outer one almost fully.

The code lines stay at the nominal level, as they do in the loop bench, where their kit buffers have their own supply.

Scratch decks of the bench's circuit at tt, band 10 and fine 74, built on the cells of the sign-off run of b2c9f52 (schematic), show how much each choice moves the figure. They read it from the 10 to 18 ns windows of 40 ns runs.

| Scratch run (schematic, tt) | MHz/mV |
|---|---|
| bias on the moved supply, codes at 1.80 V, 15 ps step | 1.123 |
| the same at a 7.5 ps step | 1.124 |
| bias held on its own 1.80 V supply | 1.188 |
| code lines on the moved supply | 1.088 |

The bias that tracks the supply takes about 5% off the figure, and code lines on the DCO's supply would take off another 3%. Halving the time step moves the figure by 0.1%. The bench itself reads 1.112 at tt, 1% under the scratch deck, since each run's frequency differs by about 0.1 MHz between the two decks, within the numerical scatter of one run.

## Figures

From `signoff sim signoff/telsil.toml dco --corner C --at temp=T --samples 0` on commit 5553e48 (schematic), each corner at its own temperature:

| Corner | Lock code (band, fine) | Frequency at supply -10 mV, +10 mV (GHz) | dco_supply_mhz_per_mv | Fine codes a mV, at the run's fine LSB |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 10, 74 | 0.98833, 1.01056 | 1.112 | 1.29 |
| ss, 1.71 V, 125 C | 3, 46 | 0.98712, 1.00901 | 1.094 | 0.90 |
| ff, 1.89 V, -40 C | 23, 66 | 0.98964, 1.01063 | 1.050 | 1.62 |

The tt and ff runs also ran their corner at 1.71 V, where the figure rises to 1.273 at tt and 1.427 at ff -40 C. A lower supply leaves the ring's devices less overdrive, so each millivolt is a larger share of it.

At 1 GHz, 1.1 MHz/mV is 1.1 ps of period a millivolt, or 22 ps of phase over one reference cycle.

## Cost

The two runs add about 0.1 CPU minutes a corner. The bench printed bench_cpu_min of 2.09 at tt, 1.72 at ss and 2.63 at ff in the runs above, against 2.00, 1.87 and 2.57 in the sign-off run of b2c9f52. The rest of the spread comes from the machine's load. Over the five runs of the sign-off the bench should cost about 11.9 CPU minutes against 11.4.
