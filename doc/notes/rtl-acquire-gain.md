# Acquire gains ringing against the loop latency

The first acquire step raised both PI gains four times (kp_shift and ki_shift less 2 and 4). In telsil_ctrl_tb, with a ring 3 MHz fast and the divider released 3 ns late, the loop never locked: the offset swung between +340 and -320 ps with a period of about eight cycles and the TDC saturated every few cycles, so the in-range count never reached 16 and the gains stayed raised.

The value reaches the fine code two edges after the PFD samples it, and the ring shows the new code at the next edge, so the loop has three cycles of latency. A proportional loop with three cycles of delay is stable only below a gain of about 0.45 a cycle, and kp_shift 1 gives 0.57 with a 35 ps LSB and 1 MHz a code. The raised gains are now kp_shift less 1 (0.29 a cycle) and ki_shift less 2. The same case then acquires in 176 cycles.

Every figure in this note comes from the RTL in the unit bench or logic bench it names, around that bench's behavioural loop model, not from a schematic.
