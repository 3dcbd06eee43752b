# Path runs at the search's first code

The delay line side of the characterization first searches the DLL lock code and only then runs the path run (both path trims, 96 and 160, with the controller's chaotic pattern through the delay line, phase selector and pulse_gen) at the code it found. The loop bench's chain waits for both. We tried starting the path run at the secant's first code, (13, 110), from time zero beside the search, and carrying its results to the lock code by the measured taps. Window k's pulse launches from tap k, so its delay after the reference edge was moved by tap k's change (after the reference edge) between the two codes, taken from the search decks. Where the secant takes its lock code without a run, one more search deck was run at the lock code to get its taps. The path run paired its pulses with its own measured taps instead of the 2 ns grid, since at ss the first code's line is 1.3 ns longer than at lock.

It did not hold at ss and ff, and the characterization is back to the path run at the lock code.

## How it was compared

A scratch command bench, run through `signoff sim` with the library and corners of the sign-off configuration, ran the characterization's blocks with the carried form (commit 5e7eccb). When the search ended it started the path run at the lock code in a folder of its own, as the characterization does today, so both forms ran in one run from the same search. Each corner was one run, on the schematic. The masks of the two path runs were the same (code seed 1 in both), and at the lock code the tap pairing and the 2 ns grid paired the same 27 pulses and gave the same window delays.

## Figures

Differences are the carried form minus the path run at the lock code, over the ten windows. The fitted path delays are those of the model fit (low path delays less the trim and fixed terms).

| Figure | tt | ss | ff |
|---|---|---|---|
| lock code | 13, 103 | 12, 171 | 13, 143 |
| tap 10 change, first code to lock | -140.1 ps | -1314.8 ps | +753.4 ps |
| largest change of a window delay at trim 96 | 0.76 ps | 2.34 ps | 2.51 ps |
| largest change of a window delay at trim 160 | 1.22 ps | 3.53 ps | 3.60 ps |
| largest change of a fitted path delay | 1.11 ps | 2.19 ps | 4.29 ps |
| trim LSB, carried and at lock | 6.857, 6.854 ps | 8.428, 8.432 ps | 5.824, 5.805 ps |
| pulse width, carried and at lock | 124.67, 124.51 ps | 136.70, 136.70 ps | 112.88, 112.91 ps |
| trim chosen by the loop bench's rule | 139, 139 | 122, 122 | 112, 112 |

At tt, where the first code is 140 ps from lock at tap 10, every figure agrees within 1.2 ps. At ss and ff the window delays move by up to 3.5 and 3.6 ps, beyond the 2 ps we allow a window, and at ff the trim LSB moves by 0.02 ps a code, which the 96 codes below the first path trim turn into 1.9 ps on every fitted path delay. The errors do not grow with the window, so they are not a scale error of the tap change. They grow with the distance of the first code from lock, and the tap changes measured in the search decks (mask held at zero) are not the changes the taps see in the path run, where the selector switches and the controller's pattern kicks the gate lines. At the lock code the path run's own taps already sit up to 1.7 ps from the search deck's taps at tt and ss. At ss the first code's tap 10 lies past the next reference edge, so the number of edges in flight differs from that at lock.

## Time

The CPU minutes are each deck's own count (bench_cpu_min). The machine was shared with other developers' runs at a load of 6 to 8 on 8 cores, and each run carried both forms' decks, so the wall times are upper bounds and the CPU minutes are a guide.

| Delay line side | tt | ss | ff |
|---|---|---|---|
| search decks | 2, 2.26 CPU min, 109 s | 4, 2.94 CPU min, 329 s | 2, 1.44 CPU min, 51 s |
| path run at lock, after the search | 4.59 CPU min, 277 s | 4.30 CPU min, 261 s | 4.75 CPU min, 290 s |
| whole side, path run at lock | 6.85 CPU min, 386 s | 7.24 CPU min, 590 s | 6.19 CPU min, 340 s |
| whole side, carried form | 8.10 CPU min, 312 s | 7.93 CPU min, 375 s | 6.96 CPU min, 298 s |

Had it held, the carried form would have shortened the delay line side by 74 s at tt, 214 s at ss and 42 s at ff, for one more search deck (0.7 to 0.8 CPU minutes) at every corner, since at all three the secant took its lock code without a run.

The three sides at tt, from the same run:

| Side | Decks | CPU minutes | Wall time |
|---|---|---|---|
| oscillator (band search, start run, pull) | 12 | 2.58 | 224 s |
| delay line (search, then the path run at lock) | 3 | 6.85 | 386 s |
| detector | 1 | 0.48 | 37 s |

The delay line side sets the characterization's length at every corner (oscillator side 282 s at ss and 204 s at ff, detector 23 and 24 s), and within it the path run does, at 261 to 290 s.

## What would make it hold

A first code whose tap 10 lies within about 150 ps of lock kept every window within 1.2 ps at tt. The search does not know such a code before its first runs, and the first code cannot follow the corner, so we left the characterization as it was.
