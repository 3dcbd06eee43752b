# dco bench run time with pulse_gen

## Cause

pulse_gen costs about eight times the rest of the dco bench at every time point, whether it fires or not. A 10 ns transient at tt (scratch deck with the dco, clkbuf, div2 and bias) took 1.4 s of CPU without pulse_gen and 12.8 s with pulse_gen idle, at the same 528 time points and 2290 iterations. ngspice's bypass option brought the idle case down only to 7.5 s. With pulse_gen in the netlist, the band sweep alone would have used the whole 3 minute budget.

## Fix

The deck now holds two circuits. The first has no pulse_gen and runs the band sweep, the fine step and the lock code with inj held low through 1 kohm. The control block then writes and sources a second circuit, which includes the same run.sp again and adds pulse_gen at trim 128 on inj. signoff supplies only the cells placed in the first circuit, so the second one reads pulse_gen from its schematic under $ROOT. The pull sweep is a single transient with select edges three and 1/9.5 periods apart, so 20 pulses walk across the period twice and the second pass falls between the points of the first.

The runs with the late-pull fix took 2.05 to 2.71 CPU minutes each (bench_cpu_min of `signoff sim signoff/telsil.toml dco --corner tt,ss,ff` at tt, ss, ff and the two crossings), the most at ff.
