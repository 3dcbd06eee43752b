# DLL line fitted near lock only

The first model bench run at tt fitted the delay line as dll_delay_min = -5,389 ps with a coarse step of 171 fine steps of 14.19 ps, so the model's line was 20.0 ns at the lock code (coarse 10, fine 79) and -3.57 ns at coarse 0, fine 128, where the controller's DLL walk starts. The fit takes one local fine step and the nominal ratio of coarse to fine, which holds near the lock code only, because the line's delay goes as the reciprocal of its current. A cold start in that model walks a line with negative taps.

The model bench now runs the delay line once more at the walk's start code and fits the coarse step through that point and the lock code, keeping the local fine step. The loop bench's fit is unchanged, since its runs start at the lock code.
