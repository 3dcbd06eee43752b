# The same commit gave different loop figures

At ss the settling run read 13.7 ps in the sign-off run of 33233fd and 14.99 ps in a clean-clone run of 8ce279c, whose benches, model and circuits are the same, and model_error_pct read 95.5 against 96.36. The tt figures of the two runs agreed to the last digit.

## Cause

Every deck that telsil/ngspice.run_deck starts gets its settings (one thread, the HSPICE compatibility mode that the kit's models are written for, ten digits) from a .spiceinit in the deck's folder, and run_deck rewrote that file before each deck. The loop and model benches start several decks side by side in one run folder, so one thread could truncate the file while an ngspice started by another was reading it. That ngspice then ran with no settings at all.

We showed the effect with the tt DCO frequency deck of the loop bench (band 10, fine 64, schematic), run three times from one copy:

| .spiceinit | Frequency (MHz) | Result file |
|---|---|---|
| the bench's settings | 998.321148 | reference |
| the bench's settings, second run | 998.321148 | identical bytes |
| empty | 998.321134 | differs, and the run took about twice the time, with ngspice noting that no compatibility mode was selected |

The same deck is exactly repeatable with its settings, and moves by 1.4e-8 without them. One such step in the chain of characterization, calibration and the closed loops is enough to flip a TDC decision somewhere, after which the sigma-delta's dither and the injection pattern take another path. We did not reproduce the ss difference itself, since it depends on the scheduling of two threads within microseconds, and no other shared file or order dependence was found in the benches (the kit buffer netlist is written under a lock, each deck and controller log has its own name, and the co-simulation runs Icarus as a coroutine of ngspice, not as a thread).

## Fix

run_deck writes .spiceinit only when it is missing or different, through a file of its own that replaces the old one in one step (os.replace), so a starting ngspice always reads the whole file. tests/test_wrdata.py checks that the file is written whole, once, and repaired when found empty.
