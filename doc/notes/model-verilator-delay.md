# Delayed copies of ref in the Verilator timing model

When the real RTL first closed the model loop, the DLL code rose by one fine step in every 32-cycle window of the off run at 300 ps (160 to 166 over 200 cycles) although the line started at exactly 20 ns. A trace of early and guard showed guard low in every cycle. A standalone Verilator 5.046 run of model/telsil_timing.v with the line at 20 ns then showed taps 5 to 9 and mid6 a half period off. Under vlnggen the right-hand side of `tap[k] <= #(delay) reference` is read when the delay ends, not when the assignment runs. A copy of ref delayed by more than 10 ns therefore took the inverse of the edge that launched it. Tap 10, a whole period late, looked right by accident. The injection windows of taps 5 to 9 had been shifted by ten DCO cycles, which the ring cannot see.

Each tap and mid6 now has one always block for the rising edge and one for the falling edge, each assigning a constant, and guard takes tap 7 into a variable before the delayed assignment. The same standalone run then gave every tap 2.0 ns apart and guard high. The off run holds the DLL code within one step of its preset, and an off run started 8 codes short walks back to the preset.
