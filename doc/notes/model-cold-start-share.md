# Cold starts that share their first steps

The model bench runs eight cold starts, one for each divider start phase, and they cost most of its model runs after the characterization. We tried to run the first of them from reset and the other seven from its controller state at a point where all eight had taken the same decisions. Neither form is in the bench, and every cold start still runs from reset.

## The band search is where the start phases part

The eight were expected to share their DLL walk and band search decision for decision, up to 12.44 us. The logs of the model bench at tt (signoff sim on commit 1cc72be, model fitted to the schematic) show that they do not. Up to the DLL step's end at 3.32 us the divider is held by div_rst, and every start phase takes the same steps at the same times. From 3.42 to 3.78 us on, once the divider runs, the start phases read different TDC values, and the band search's counts differ by one count with the start phase. All eight chose the same band (10) and DLL code (12/137), but the integrator preset came out 72.41 fine codes in start phases 0, 3, 4 and 7, 73.00 in 1 and 6 and 75.00 in 2 and 5. The fine code over the last cycle of the search, which follows the TDC, was 66 or 62.

## Two forms built and measured

Both forms saved the controller's state from cold start 0 (100 values, written by the co-simulation wrapper half a cycle before the handover edge) and loaded it in the other seven through a new wrapper start, each with its own DCO phase and div2 state at that point, and the bench stopped if a loaded value differed from cold start 0's.

| Start phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| lock, each from reset (us) | 18.92 | 19.38 | 19.12 | 19.28 | 19.02 | 19.44 | 19.28 | 19.18 |
| lock, shared from the DLL step's end (us) | 18.92 | 19.38 | 19.12 | 19.28 | 19.02 | 19.44 | 19.28 | 19.18 |
| lock, shared from the band search's end (us) | 18.92 | 19.38 | 19.34 | 19.28 | 19.08 | 18.96 | 19.28 | 19.18 |

- From the band search's end, start phase 0 locked at 18.92 us as from reset, so the handover held, but start phases 2, 4 and 5 moved by 0.06 to 0.48 us and the worst start phase changed from 5 at 19.44 us to 1 at 19.38 us. Seven start phases lose their own band search, so lock_time_us would no longer be the worst of eight real starts. It would have saved about 4 CPU minutes a corner.
- From the DLL step's end, every start phase locked at the same time as from reset. The logs of start phases 0 and 6 were the same line for line, and the others differed in 2 to 14 TDC readings by one code with the skew at a code boundary, the ps-level spread of the model's own numerics. The cold starts cost 6.1 CPU minutes at tt against 7.0.

The second form saved under one CPU minute a corner for about 500 lines in the wrapper and the model driver, and every later change of the controller's state would have to be kept in its save and load lists. We did not take it. The times above come from development runs on the fit of that bench run (model runs only, the same model and fit).

## What went in

The bench now starts its decks while the machine has a free core, up to eight at once (telsil.ngspice.CoreGate), and runs at nice level 10, since the loop bench's chain waits on none of its decks. It also prints spur_advantage_allphase_db. With the shared DLL step beside these, the bench at tt gave the same figures as before (lock_time_us 19.44, calibration trim 139, spur_chaotic_dbc -46.22, and spur_advantage_allphase_db 3.18) in 8.0 minutes and 17.2 CPU minutes with the machine shared with other simulations, against 10.5 minutes and 18.7 CPU minutes with two decks at a time and every start from reset (signoff sim at tt, schematic, model fitted to it). The form that went in, every start from reset with the new gate and priority, first runs in the sign-off run that the CI time note names. A larger share would need each start phase's own divider count and TDC readings over the band search.
