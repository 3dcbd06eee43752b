# Decisions taken on the first cycle after the operating point were biased

The first dll bench ran every search step as a fresh transient from the DC operating point and read the arbiter on the second reference cycle. It locked with tap 10 about 231 ps late at tt. A plain run at the lock code showed why. The first cycle after the operating point is about 250 ps shorter than the steady state, which is reached after two to three cycles (tap 10 error -21, +188, +245, +252 ps over cycles 1 to 4).

The bench now runs a single transient and changes the code sources between cycles with stop, alter and resume. Every decision is then taken with the line in its running state, as the logic will see it.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
