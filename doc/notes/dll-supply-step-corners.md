# The dll bench steps the supply at the corners only

After the lock, the dll bench steps every supply and code level by 10 mV and reads tap 10 on the two full edges after the step (dll.tap10_supply_ps_mv, row dll_supply). That row is judged at the corners, and the rows with mismatch samples (dll_taps and dll_taps_3sigma) read dll.tap_error_ps alone. The step still ran on each of the 20 samples, where it took about a quarter of the run's time points.

## Telling a sample from a corner

signoff writes the run's header, and a sample differs from a corner run in two lines:

| Run | MC_MM_SWITCH | seed option |
|---|---|---|
| corner (tt, ss, ff and their temperature and supply crossings) | 0 | 1 |
| mismatch sample k | 1 | k |

Sample 1 and a corner run therefore share seed 1, which ngspice also reports in its rndseed variable, so the seed cannot tell them apart. No SIGNOFF_ variable reaches a deck's environment. We read this from the headers and logs of a scratch configuration with one row at the corner and one with samples, and from the runs below.

## Fix

The deck holds a source at the kit's mismatch switch (`vmismatch mismatch 0 {MC_MM_SWITCH}`) and reads it once the lock is done. The supply step and the print of tap10_supply_ps_mv run only where it reads 0. A sample run prints every other figure as before.

## Runs

Both runs are `signoff sim signoff/telsil.toml dll --corner tt --samples 2 -j 3` on the schematic, the first on the deck of 0654609 and the second on that of 4c88498. Each ran five ngspice processes, three at a time, with other work on the machine (load 7 to 9 on 8 cores). With --corner tt, the rows of the ss and ff crossings run at tt with their own temperature and supply.

| Run | Time points before / after | CPU minutes before / after (bench_cpu_min) | tap_error_ps | tap10_supply_ps_mv before / after |
|---|---|---|---|---|
| tt | 9,320 / 9,320 | 1.218 / 1.101 | 23.6 | -12.56 / -12.56 |
| tt sample 1 | 11,349 / 8,300 | 1.550 / 0.930 | 63.0 | -12.54 / not printed |
| tt sample 2 | 13,381 / 10,332 | 1.566 / 1.031 | 42.1 | -12.50 / not printed |
| tt -40 C | 15,466 / 15,466 | 1.635 / 1.976 | 18.8 | -15.21 / -15.21 |
| tt 125 C 1.71 V | 17,424 / 17,424 | 1.757 / 1.805 | 29.4 | -13.37 / -13.37 |

Every other figure of each run is the same before and after. The samples lose 23 to 27% of their time points and 34 to 40% of their CPU time. The corner runs keep the same time points, so their CPU minutes move with the load alone. The two runs took 214 s and 176 s of wall time.
