# The loop bench at half its step

Every deck of the loop and model benches runs at trap, trtol 3 and a 15 ps maximum step. make loop-convergence runs the loop bench once more with every deck at 7.5 ps (LOOP_MAX_STEP_PS), and we compared its figures with the sign-off run of 5622963 at tt, on the same benches and circuits (the half-step run was made on 823b4ba, whose changes after 5622963 touch only the model bench's spur edges and documents).

## Characterization

| Figure | 15 ps | 7.5 ps | Change |
|---|---|---|---|
| TDC LSB | 40.7 ps | 43.2 ps | +2.5 ps |
| PFD zero | -2.0 ps | -2.0 ps | 0 |
| DCO band, fine code for 1 GHz | 10, 62 | 10, 63 | one fine code |
| fine gain | -0.627 MHz | -0.628 MHz | 0.2% |
| ring at the start run's code | 1000.40 MHz at fine 62 | 1000.28 MHz at fine 63 | about 0.5 MHz faster at the same code |
| integrator for 1.000 GHz | 62.633 | 63.445 | +0.81 fine LSB |
| a/b crossing to divider | 46.0 ps | 43.4 ps | -2.6 ps |
| pull zero | -3.5 ps | -7.2 ps | -3.7 ps |
| pull beta, early and late | 0.38, 0.24 | 0.41, 0.20 | |
| DLL code | coarse 13, fine 103 | coarse 13, fine 103 | 0 |
| trim LSB, pulse width | 6.85 ps, 125 ps | 6.87 ps, 125 ps | |
| trim from the path runs | 139 | 140 | one code |
| window spread | 28.8 ps | 28.6 ps | |

The delay line and the injection path's timing agree within a code, but the fast decks do not agree within 1 ps: the ring runs about 0.05% faster at half the step, which is 0.8 fine LSB or about 10 ps of divider drift a reference cycle, and the divider delay, the pull's zero and the TDC's LSB move by 2.5 to 3.7 ps. A 15 ps step is about 1.5% of the ring's period and a fifth of a stage's edge, so the ring's period still depends on it at the 0.05% level. The loop bench corrects the ring's frequency in the whole core from the ring run at the same step, so the lock rows see the bench's own ring, but the model's fit inherits the step.

The half-step path run cost 16.0 CPU minutes against about 9 at 15 ps. The closed-loop part of the half-step run is not in this note (loop_convergence on signoff/pending).

Every figure in this note comes from the schematic, in the runs it names.
