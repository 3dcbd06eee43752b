# Output duty after the header change

## Cause

Widening the header to 200 um and halving the band and fine switches moved the duty at clk_out from 50.8% to 51.4% at tt (output bench at band 11, fine 49). The 20-sample mismatch run of the output bench then spread from 50.6% to 53.2% with a sigma of 0.66%, and one sample passed 53%. The corners and crossings stayed between 48.8% and 52.4%.

## Fix

Open. The nominal duty has to come back toward 50.5% at tt, for example with a slightly narrower output PMOS in clkbuf, and the mismatch run repeated.
