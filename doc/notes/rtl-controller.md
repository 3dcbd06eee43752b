# Controller

telsil_ctrl (rtl/telsil_ctrl.sv) is the logic top of the chip, clocked by the reference. It holds the reset synchronizer, the register block, the TDC value, the PI filter, the DLL control, the band search, the trim calibration and tracking, the code generator and the sequencer that steps through them. The run-mode modules keep the sign conventions and gains of the note "Run-mode loop logic". The register map is in "Registers".

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk, rst_n | in | reference, asynchronous reset released on the second edge |
| therm[7:0], lead | in | PFD and TDC, read on the falling edge |
| early, guard | in | DLL arbiter and tap 7 flip-flop, read on the falling edge |
| div_clock, div_state[4:0] | in | divider output and div10 Johnson state (state4 is the last stage) |
| psel penable pwrite paddr[3:0] pwdata[7:0] prdata[7:0] pready | | register bus |
| dco_band[4:0], dco_fine[6:0] | out | DCO codes |
| dll_coarse[3:0], dll_fine[7:0] | out | DLL codes |
| mask[9:0], trim[7:0] | out | injection mask (bit k-1 enables window k) and pulse trim |
| bias_en, dco_en, div_rst | out | core enables, div_rst high holds div10 |
| dll_lock, dll_fail, band_done, band_fail, pll_lock, cal_done, cal_fail, lock_lost | out | status, as in the STATUS register |
| injection_on, locked | out | as in the STEP register |

FINE_SPEEDS_UP_WITH_CODE and FINE_GROWS_DELAY set the senses of the DCO fine bank and of the DLL current DAC. The shipped circuits need 0 and 1, which are the defaults. The band bank is taken to share the fine bank's sense, and coarse the DLL fine code's sense.

## Sequence

| Step | Code | Action | Leaves when | Cycles in the unit bench |
|---|---|---|---|---|
| start | 0 | bias_en and dco_en high, divider held | 50 cycles (1 us) | 50 |
| DLL | 1 | coarse walk from the shortest delay with fine at code 192, then fine searched by halving at two coarse codes | search done | 74 |
| band | 2 | divider running, loop open, band searched by halving on 64-cycle counts, then Kdco and the preset | search done | 456 |
| acquire | 3 | divider released on a reference edge, PI with raised gains for at most 64 cycles | within 2 LSB for 64 cycles, or a time-out | 110 |
| calibrate | 4 | integrator held, all-phase injection, trim search | search done or failed | 287 |
| run | 5 | register mode, injection gate, tracking and monitors | a loss of lock, a trim rail or a change from mode off | |

The cycles are those of telsil_ctrl_tb in make rtl-test on the branch that added the failure paths (RTL around the behavioural loop model with its default parameters and the ring 37 MHz fast), which reaches run mode at 19.6 us with the trim 17 ps from the zero-pull point. The band step takes 9.1 us against the 8 us of the Logic section of "telsil architecture", because six counts of 66 cycles and two 26-cycle divisions do not fit in 400 cycles. The whole sequence stays inside the 24 us given there, and well inside the specification's 40 us.

### DLL

The walk and the search handle delay codes, larger meaning more delay, and map them to the DAC's sense. Each decision is taken on the fourth cycle after a code change, so the gate lines have settled. Coarse rises from the shortest delay with fine at 192 until the line is too long. The walk stops at the first coarse code that reaches 20 ns, so the target can lie a whole coarse step below that code's walk point, and with fine at 192 it still lies above code 21 when a coarse step spans 171 fine codes. Fine is then searched with steps of 64 down to 1 at that coarse code and at the one below. The pair nearer mid-scale is kept. Where neither search ends at a rail, the difference of the two fine results is the coarse step in fine codes, which the tracking uses for its hops. The unit bench measures 82 codes for the model's 800 ps coarse and 10 ps fine steps, within one fine step for each of the two searches.

A result outside fine codes 16 to 239 runs the whole walk and search once more. A second one sets dll_fail, which holds until a restart, and the walk and search run again, so the sequence never goes on with a line that cannot reach 20 ns and never loops without a flag. telsil_dll_ctrl_tb places the target at 17 points over one coarse step and checks that every search ends between 16 and 239, and a line that cannot reach 20 ns fails after two searches.

Tracking is that of the run-mode note. Loss of DLL lock is fine on a rail (0 or 255) for 64 cycles, or 64 windows of 32 decisions in a row that all move the code the same way. Equal decisions are never counted, since a correction of two codes alone takes 64 of them. A 0.25% supply step moves tap 10 by 50 ps, five fine codes, which five windows take up, so it does not trip the monitor. A loss stops the injection and restarts the sequence from the DLL step.

### Band search

The divider domain holds two Gray copies of its edge count, one taken on the rising and one on the falling divider edge. The reference domain reads both and the Johnson state through two-flop synchronizers, and takes the copy that the Johnson position shows is not changing (the rising copy for positions 3 to 7, the falling copy otherwise, one lower for positions 1 and 2). The count in div2 cycles is ten times the edge count plus the position, so a 64-cycle window resolves 1.5625 MHz. A ring at 1 GHz gives 640.

The band is searched with steps of 8 down to 1 at fine 64, and the count nearest 640 wins. The halving from speed 16 reaches speed 1 at the lowest, so a DCO still fast at speed 1 is counted once more at speed 0, and both end bands can be reached. The last two counts are one band apart and give the band step. A count at fine 96 gives Kdco over 32 codes. The integrator preset moves fine from 64 by the residual over Kdco, and the band step in fine codes is the band's count step over Kdco, both by a sequential divider. Kdco is compared with 0.5 MHz a code (10.2 counts over 32 codes), and each factor of two away moves both gain shifts by one, from -1 to +3 (note "Acquire gains ringing against the loop latency"). The adjustment is +1 from reset, the bin of the design's Kdco, so a preset start runs the gains of a cold start. telsil_band_search_tb leaves every preset within 1 MHz of the target over seven cases, including targets 0.2 MHz from a band edge, a Kdco of 0.3 MHz (shift adjustment -1) and of 2 MHz (+2).

A search that ends at band speed 0 or 31 with its preset clamped to the fine range sets band_fail, which holds until a restart, and the search runs again. The band step is known only to about a quarter of a step, because one count is an eighth of it.

### Acquire

div_rst is raised for one cycle at the end of the band search and released on the next reference edge. The integrator starts from the preset and holds for three cycles while the first valid value comes through. The proportional gain is doubled and the integral gain quadrupled together until the TDC reads unsaturated values for 16 cycles in a row, or for 64 cycles at most (the note "Acquire gains ringing against the loop latency" gives the limits). A saturated TDC is integrated at its clamped value. Lock is 64 cycles within 2 LSB at normal gains.

A time-out 250 cycles after the divider's release retries once at normal gains, with the preset reloaded and the divider released again. A second time-out runs the band search again, and its acquire has its own retry. A time-out after both sets band_fail and runs the band search once more, and so on, so a ring that comes back into range, as after the fast supply ramp of the logic bench's ramps case, still locks with the flag set. A lock clears both counts, so a later loss of lock starts afresh.

### Calibration

telsil_calibrate moves the trim on the sign of the summed TDC value while the integrator holds and all ten phases inject. A late divider (positive sum) means late pulses, so the trim moves down. This takes a larger trim code to be a later pulse, as in the model.

| Phase | Action |
|---|---|
| first | measure at the start trim (128) and note the sign |
| coarse | 16-LSB steps while the sign holds; a rail with no change fails |
| halving | steps of 8, 4, 2 and 1 in the direction of each sign |
| confirm | the sum must read early by at least 8 half LSB 4 LSB below the result and late by as much 4 LSB above |

Each measurement skips 8 cycles after the trim step and sums the next 16 values. The skip covers the ring following the pulses and the two registers ahead of the value. Sixteen values put the sum's resolution at a sixteenth of an LSB against a dither of about one LSB. The coarse step keeps the pulse inside the pull's restoring lobe (note "Calibration step out of the pull lobe"), and the confirmation's margin keeps dither from passing for a zero (note "Calibration confirmed on dither"). The nearest aligned zero lies within half a DCO period of the start, 85 codes at a 5.9 ps LSB, so the worst search (6 coarse steps, 4 halving steps, 2 confirmations and the first reading, 13 measurements of 24 cycles) takes 312 cycles, 6.2 us against the 6 us line. The result is within one trim LSB of the sign change. A failure sets cal_fail, keeps the mode off until a restart and lets the integer-N loop run on.

## Run mode

- The injection is off on entry from a preset start and after a loss of lock. It comes on one cycle after a valid TDC value is within the window, that is fewer than WINDOW ones in therm (2 by default, below 2 LSB or about 70 to 100 ps). The mask follows one edge later. After a calibration the injection stays on.
- With the injection on the integrator holds while the TDC is saturated. Sixteen saturated cycles in a row are a loss of lock: lock_lost is set, pll_lock drops, the injection goes off and the sequencer returns to acquire, which leads through calibrate back to run.
- When the integrator comes within 16 codes of either end, the band steps one code that way and the integrator moves back by the measured band step, with the injection left on. The band change waits two edges so that it reaches the DCO with the new fine code. Hops are at least 64 cycles apart. A hop past band 0 or 31 runs the band search again.
- The trim tracks on the covariance of the TDC value with the number of pulses ahead of the measured edge, summed over 256 cycles in chaotic mode and 4,096 in the periodic modes, which drop one pulse every 64 cycles to give the count some spread. A covariance beyond an eighth of the count's spread moves the trim one LSB. All-phase mode does not track in the logic bench's model (note "Trim tracking during a supply droop").
- The covariance's two products, the value sum and the pulse sum times the pulse sum, are formed serially over the 16 cycles after a window, one pulse-sum bit a cycle, while the sums hold. A window then spans 256 or 4,096 cycles of sums and 17 of arithmetic. yosys (synth to generic cells) maps telsil_calibrate to 2,291 cells, against 5,189 with the two parallel multipliers, and telsil_ctrl to 7,812 against 10,646.
- When the trim comes within 16 codes of a rail, the injection is masked for three cycles, the trim returns to mid-scale and the whole calibration runs again. Its 16-code steps find the nearest aligned zero whatever the trim LSB, which nothing measures. The move is more than the ring could follow, so it is made with no pulse in flight.
- A change from mode off to an injection mode runs the calibration again from the held trim, since the trim does not track in mode off, and the new mode reaches the pulses when it ends. Any mode change clears the tracking sums.

## Cosimulation wrapper

benches/cosim/telsil_ctrl_cosim.sv is the d_cosim top of the whole controller. Its parameters and the preset state are described in the file. A cold start (START 0) runs through rst_n and writes the register parameters over the bus once reset has passed the synchronizer. START 1 (run mode) and START 2 (calibrate) write the state into the controller before the first reference edge, so that edge already runs the step. LOG writes one line a reference cycle to ctrl_LOG.log.

| Port | Bits |
|---|---|
| din[18:0] | state[4:0], div, ref, rst_n, guard, early, lead, therm[7:0] |
| dout_high[12:0] | dout[44:32]: bias_en, dco_en, div_rst, trim[7:0], mask[9:8] |
| dout_low[31:0] | dout[31:0]: mask[7:0], dll_fine, dll_coarse, band, fine |

The lower 42 output bits and the lower 13 input bits are in the order of the run-mode wrapper, so a deck moves over by adding nodes at the top. A 500 ns smoke run of START 1 in ngspice 45 with ivlng wrote the log and held bias_en high and div_rst low.
