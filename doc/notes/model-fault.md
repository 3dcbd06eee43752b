# A circuit fault that the model's spur row catches

## The slip
The fault quad_length (tests/faults/quad_length.patch) draws XM64 of phase_select at L=0.5 instead of 0.15. XM64 is the quad NOR's pull-down from pair 4, so it sits in the rising path of sel for windows 7 and 8 and in no other. Both windows fire late by the same amount, and two adjacent windows late by d give a 50 MHz component 1.9 times that of one window late by d.

We measured the shift on the selector alone, with ideal taps and mids (40 ps edges, taps 2 ns apart), every mask bit set and 10 fF on sel (schematic, one scratch run a corner). The other eight windows put sel up 264.0, 342.9 and 213.5 ps after their tap at tt, ss and ff.

| Corner | Windows 7 and 8, L=0.5 | L=0.7 |
|---|---|---|
| tt | +83.9 ps | +132.6 ps |
| ss | +135.7 ps | |
| ff | +56.0 ps | +90.4 ps |

In the model bench's own path run at tt with the patch applied, the fitted path delays of windows 7 and 8 came out 85.8 and 84.3 ps above those of the sign-off run of a clean clone of 379643c, and the other eight within 0.5 ps of theirs.

## Spur
The model bench ran at tt through signoff sim on a copy of commit 379643c with the patch applied (schematic, the spur from the model fitted to it).

| Figure | Sign-off run of 379643c | With the fault |
|---|---|---|
| spur_chaotic_dbc | -46.87 | -30.45 |
| spur_allphase_dbc | -40.56 | -25.50 |
| spur_single_dbc | -46.19 | -41.55 |
| phase_error_component_ps | 5.421 | 37.559 |
| calibration_trim (ideal) | 139 (139.51) | 135 (137.07) |
| lock_time_us | 19.10 | 19.10 |

Every cold start locked as before and the bench printed all its figures, so the row fails on its figure and not on a crash. The bench took 41.5 CPU minutes.

In the sign-off run of .ci/run on a clean clone of b2c9f52, with the DCO's fine bank holding its load nodes, signoff planted the fault and reran the model bench at every corner. The chaotic spur read -30.09 dBc at tt, -38.32 at ss and -35.77 at ff, so the spur row failed at tt and the faults check passed. The three runs took 42.0, 47.3 and 45.4 CPU minutes.

## Why one window late by 100 to 300 ps is not enough
The pull table has a narrow late lobe. In the sign-off run of 379643c it peaks near +86 to +90 ps at -29.7 ps (tt), -18.3 ps (ss) and -36.8 ps (ff), and it is within 4 ps of zero beyond about 180 ps. A pulse far out on that side barely pulls the ring, so a late window kicks the ring by at most the lobe's peak, whatever its delay. We ran the model's calibration and chaotic spur run on the sign-off run's fitted parameters with the path delays of some windows moved (scratch runs of the model, one each).

| Windows moved | Delay | tt | ss | ff |
|---|---|---|---|---|
| none | | -47.7 dBc | | |
| 7 | 60 ps | -35.7 dBc | -39.0 dBc | -40.2 dBc |
| 7 | 80 ps | -34.5 dBc | -39.1 dBc | -37.4 dBc |
| 7 | 100 ps | -33.9 dBc | | |
| 7 | 120 ps | -33.8 dBc | -40.7 dBc | -34.5 dBc |
| 7 | 150 ps | -34.8 dBc | -44.2 dBc | -35.4 dBc |
| 7 | 190 ps | -39.0 dBc | | |
| 7 and 8 | the L=0.5 shift of each corner | -30.6 dBc | -39.1 dBc | -35.8 dBc |
| 7 and 8 | the L=0.7 shift of each corner | -30.1 dBc | | -31.1 dBc |

These scratch runs take the DLL code from the fitted line (coarse 12, fine 137), where the bench takes the search's (13, 103), and the one without a moved window gives -47.7 dBc against the bench's -46.87 dBc. One window misses the row by 1.2 dB at best, so we moved to a device that two windows share. The scratch run with windows 7 and 8 at the L=0.5 shift gave -30.6 dBc at tt against -30.45 dBc in the bench. At ss the shift of 136 ps lies past the lobe and at ff the 56 ps shift is short of it, so by these scratch runs the row's ss and ff items still pass with this fault and only tt catches it. L=0.7 would put ff inside the lobe as well (-31.1 dBc in the scratch run), but it has had no bench run.

Since the fault moves the spur past its limit at tt only, the fault now names an own row, spur_typical, which holds the spur row's limit at the typical corner alone, so that signoff reruns the model bench once under the fault and not at every corner. The spur row itself still holds every corner in the spec check. With the change, `signoff run signoff/telsil.toml --only faults` on commit 502a359 reran the model bench at tt alone under the fault, whose model, fitted to the schematic, read -30.09 dBc there again (33.6 CPU minutes); that run then began the whole spec check on a clean copy, since no spec check had run before it in the same call, and we stopped it.
