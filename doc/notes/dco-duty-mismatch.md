# Output duty after the header change

## Cause

Widening the header to 200 um and halving the band and fine switches moved the duty at clk_out from 50.8% to 51.4% at tt (output bench at band 11, fine 49). The 20-sample mismatch run of the output bench then spread from 50.6% to 53.2% with a sigma of 0.66%, and one sample passed 53%. The corners and crossings stayed between 48.8% and 52.4%.

Probing each clkbuf node in a scratch copy of the output deck at tt showed where the buffer adds its share. In the worst sample (seed 20) the ring output sat at 51.9%, and the first stage alone added another 0.9%, against 0.25% at nominal. Its 0.5/1.1 um devices have a large trip point mismatch on the slow dco output edge. The same probes at ss, 1.71 V and -40 C showed the output stage losing 2.3% against tt, because its weak PMOS drives the 200 fF load.

## Fix

We made the clkbuf input stage 0.8/1.8 um, which is still near 3.3 fF on the dco output (scratch deck at tt, below the 5 fF budget). The output stage went to 11/28 um, so its edges are faster and the slow cold shift is smaller. A wider stage 2 NMOS (1.6 um) then brought the nominal duty back to 50.5%. The signoff runs of the output bench gave these results:

| Run | Duty |
|---|---|
| tt | 50.45% |
| tt, -40 C | 49.53% |
| tt, 1.71 V, 125 C | 50.63% |
| ss | 50.51% |
| ss, -40 C | 48.20% |
| ff | 50.89% |
| ff, 1.71 V, 125 C | 51.24% |
| tt, 20 mismatch samples | 49.65% to 51.79%, sigma 0.57% |

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
