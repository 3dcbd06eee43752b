# A fine code step kicks the delay for about three cycles

With the code held for two reference cycles per step, the fine search at tt locked at coarse 11, fine 63 with tap 10 513 ps early, and ss hot locked 243 ps early. In both runs the decision at fine 64 read "long" while every code from 32 to 63 read "short". A continuous run at tt that stepped from fine 63 to 64 showed the cause. The steady tap 10 error is -536 ps at 63 and -520 ps at 64, but in the first cycles after the step it reads -334 and -428 ps before it settles. The step briefly lengthens the delay by about 200 ps, so a binary search that decides two cycles after each step takes wrong branches.

The fine tails are now steered between the sum node and a dump diode instead of being switched off, but the kick remained. We have not yet found which node recovers this slowly. As a first fix, the bench holds each fine code for four cycles before it reads the decision, at the cost of CPU time.

With four-cycle holds the scratch dll runs locked at tt (tap error 27.3 ps, code 11/120) and at ss 1.71 V 125 C (21.0 ps, code 14/85). At ff 1.89 V -40 C it still failed. Every trial from fine 64 to 127 read "short" and fine 128 read "long", and the lock at 7/127 left tap 10 176 ps early. The kick is still open, and the four-cycle hold is not a fix for it.
