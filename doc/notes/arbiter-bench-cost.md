# The arbiter bench keeps its parent cells

The arbiter bench sweeps the skew between two inputs in 2 ps steps over 41 trials and reads where the delay line's early arbiter (delay_line_arbiter) and the PFD's lead arbiter (pfd_tdc_arbiter) change their decision. About 72 devices act. The two arbiters are inner subcircuits of delay_line and pfd_tdc, so the bench also instances both parent cells, idle with every input low, which adds about 780 devices to every time step.

## Why the parents stay

signoff brings a cell's netlist into a deck's run only when the deck instances that cell at its top level. We checked three other forms at tt:
- The deck with the two arbiters alone, fed through the delay line's tap buffers and loaded by the inverters and flops they see in the product. The run's cell file was empty and ngspice stopped on the unknown subcircuit delay_line_buffer.
- The same deck with the parents instanced inside a subcircuit that is never used. signoff does not count such an instance, and the run failed the same way.
- A scratch configuration with `cell = ["delay_line", "pfd_tdc"]` on the deck bench. signoff refuses it, since the deck does not instantiate delay_line or pfd_tdc.

An ngspice `.if (0)` around the parents left the kit's header parameters undefined, and we did not take that further. A private copy of the circuits in the bench is ruled out, so the parents stay. Listing the arbiters and the buffers and flops around them as their own cells would let the bench hold them alone, but each listed cell joins every check of the configuration, and a listed parent hides its child's layout. That is left open.

## KLU

The idle parents are most of the matrix, and the KLU solver cuts the run's CPU time by about a fifth. The figures and the levels read at each trial are the same as with the default solver. The runs below are `signoff sim` of the arbiter bench on the schematic. The default solver runs use the deck of commit 1cc72be (0654609 for the second one, which only adds the renice line), and the KLU runs use the deck of babfcda (its first run without the renice line and the new comments). Other work shared the machine, at a load of 6 to 9 on 8 cores.

| Corner | Solver | early_flip_ps | lead_flip_ps | CPU minutes (bench_cpu_min) | Wall time |
|---|---|---|---|---|---|
| tt | default | 1 | 1 | 1.326 | 81 s |
| tt | default | 1 | 1 | 1.335 | 81 s |
| tt | KLU | 1 | 1 | 1.021 | 63 s |
| tt | KLU | 1 | 1 | 1.184 | 72 s |
| tt | KLU | 1 | 1 | 0.875 | 54 s |
| ss | KLU | 1 | 1 | 0.967 | 59 s |
| ff | KLU | 1 | 1 | 1.006 | 62 s |

The ss and ff runs were made with KLU only. The sign-off run of b2c9f52 (telsil, Results) gave 1 and 1 ps at all three corners with the default solver.

## What the parents cost

The deck of the third KLU run at tt, with the two parent instances taken out and run by ngspice on its own under the same header and cells, gave 1 and 1 ps in 0.038 CPU minutes (2.4 s). The arbiters alone would therefore cost about a twentieth of the present bench.

We also ran the deck with the arbiters fed through the delay line's tap buffers (each sense output with its extra inverter, and both taps with the window gate's input), the early flop on the early arbiter and the lead flop and the detector's input inverters on the lead arbiter, beside the idle parents and with KLU. It gave 1 and 1 ps at tt in 1.356 CPU minutes (82 s). With the parents needed anyway, the bench keeps its plain drive (80 ps edges behind 200 ohm) and its capacitor loads.
