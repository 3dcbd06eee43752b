# Slow starve gate lines made the delay drift after start

With the starve gate diodes at half the starve width, the pgate line carried about 5 pF of starve gates behind a diode of roughly 0.1 mS. In a 125 ns transient at tt (scratch deck, code 11/247), the tap 10 delay moved from -71 ps to +422 ps over five cycles and was still moving. A code step would settle just as slowly, which the DLL logic cannot wait for.

The DAC current now feeds a small summing diode, and the ngate and pgate lines run at four times that current through their own diodes. After this change, a 64 LSB code step at tt settled to within about 50 ps in the next full cycle and fully in the one after (scratch step run). The line draws about 0.7 mW at lock at tt, measured by the dll bench. The gate lines were later reworked for settling and matching (dll-gate-line-settling note).

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
