# Behavioural loop model

The model closes the whole loop in one ngspice run. The DCO is a Verilog-A phase integrator (model/dco_phase.va, compiled by OpenVAF). The run-mode RTL (rtl/ with the d_cosim wrapper benches/cosim/telsil_loop_cosim.sv) runs in d_cosim under Icarus. The PFD and TDC, DLL taps, phase selector and pulse generator are behavioural Verilog with delays (model/telsil_timing.v) in a second d_cosim instance under Verilator. The divide-by-20 is the XSPICE d_fdiv primitive. telsil/model.py holds every parameter, builds the three models, writes the deck and reads the figures back.

```
python3 -m telsil.model --mode chaotic --start-error 300
python3 -m telsil.model --mode off --start-error 300
python3 -m telsil.model --mode off --step 100
make model-loop
make model-step
```

make model-loop builds the .osdi files and runs chaotic mode from 200, 300 and 400 ps and off mode from 300 ps. make model-step runs the 100 ps phase step in off and chaotic mode. The generated deck, logs and waveforms stay in build/model/loop_MODE_ERRORps/ and build/model/step_MODE/.

## DCO

The phase in cycles is a nominal ramp plus an excess phase that is solved as a node:

- phase = phase0 + f0 t + x
- dx/dt = f(band, fine) - f0 + inj(t) pull(offset) f / width
- f(band, fine) = f0 + kband (band - band_ref) + fine_sign kdco (fine - fine_ref)
- offset = (phase - zero_phase, wrapped to half a cycle) / f
- out = vdd/2 (1 + tanh(20 sin(2 pi phase)))

Keeping the ramp out of the node matters, because reltol on a phase of several thousand cycles would allow picoseconds of error. The codes are read from the dac_bridge voltages as weighted sums, so a code change is a 20 ps ramp in frequency rather than a step. The pull table is a B-source pwl of the offset voltage (1 V stands for 1 ps) fed back into the DCO, so a fitted table of any length drops in without touching the Verilog-A. It is applied as a rate over the pulse, so a table entry is the shift of a pulse centred at that offset when the table is linear across the pulse width. A fitted table from the dco bench must be checked against that.

## Timing accuracy at the bridges

Only two analog signals cross an adc_bridge: ref and the DCO output. Both are kept to a step of at most 3.5 ps (a tenth of a TDC LSB) around their edges.

- The DCO bounds its own step with $bound_step to half the time left to its next output edge, down to 3.5 ps, so steps shrink geometrically toward each edge and stay long between them. It also holds 10 ps steps while a pulse is high.
- model/edge_guard.va bounds the step to 3.5 ps while ref is between 5% and 95% of vdd. The ref source's corners are breakpoints, so the step enters the ramp exactly at its start.

The chaotic run at 300 ps start error showed a largest step of 3.5 ps at every ref crossing. Digital to analog paths (codes and inj through dac_bridge) are exact, because XSPICE places breakpoints at the event times. Each bridge and cosimulation output adds a fixed 1 ps, and the trim calculation includes it.

## Timing blocks

| Block | Model |
|---|---|
| divider | d_fdiv, divide by 20, 50% duty, rise and fall delay divider_delay |
| PFD and TDC | skew resolved tdc_delay after each ref edge from the latest divider edge; code = floor(abs(skew) / tdc_lsb) up to 8, lead = divider late |
| DLL | tap k at tap0_delay + k (dll_delay_min + coarse dll_coarse_step + fine dll_fine_step) / 10 + tap_errors[k] after ref; early from an arbiter of tap 10 against tap 0; guard samples tap 7 on tap 0 |
| selector | mask retimed at the end of window 5; mask[k-1] enables the window at tap k |
| pulse generator | pulse at tap k + path_delays[k] + pulse_delay + trim trim_lsb, width pulse_width |

## Loop logic

telsil.cosim.build_vvp compiles the RTL with BOOT_LOAD = 1, so the presets are loaded by the wrapper's own clock pulses and the loop is in run mode at the first reference edge. The codes reach the DCO at 0.65 ns (the first boot edge at 0.15 ns plus the 500 ps logic_delay of the d_cosim instance), and the DCO runs at all-zero codes until then. The start state allows for that phase. rst_n is tied high.

The wrapper settings all come from PARAMETERS:

| Wrapper parameter | Source |
|---|---|
| PRESET_BAND, PRESET_FINE | band_ref, fine_ref |
| PRESET_COARSE, PRESET_DLL_FINE | the DLL code nearest a 20 ns line |
| COARSE_STEP_FINE | dll_coarse_step / dll_fine_step (80) |
| PRESET_TRIM | the trim that centres the mean pulse on the zero-pull point |
| KP_SHIFT, KI_SHIFT | kp_shift 3, ki_shift 8 |
| DENSITY, SEED | density 128, seed 1 |
| FINE_SPEEDS_UP_WITH_CODE | 1 when fine_sign kdco is positive |
| FINE_GROWS_DELAY | 1 when dll_fine_step is positive |

The DLL code follows early and guard through the RTL's 32-cycle decision window, and the timing model's taps follow dll_coarse and dll_fine. An off run from 300 ps with the DLL started 8 fine codes (80 ps) short walks the code from 152 back to 160 within 320 cycles (`python3 -m telsil.model --mode off --cycles 320 --dll-offset -8`). The chaotic mask is the RTL code generator's. Trim is still set by the driver, which stands in for the calibration step and is exact only to a trim LSB.

The start error is set by the DCO's start phase and the divider's start count. The figures are measured from the run itself: start_error_ps is the first ref to divider offset, phase_error_ps the largest offset over the last ten reference cycles, lock_cycles the first cycle from which every offset stays within 2 TDC LSB, and inj_error_ps the largest ring offset at a pulse centre over the last ten cycles. dll_error_ps is the tap 10 delay less 20 ns at the DLL code the run ends with.

## Phase step

The step run starts in lock (0 ps start error), runs 60 reference cycles, and then moves every later reference edge 100 ps late. The divider's phase is taken against the unstepped reference grid, less its mean over the ten cycles before the step, and the 40 cycles from the first moved edge are printed and written to build/model/step_MODE/step_MODE.csv. The settling time is the first cycle after which the response stays within 20 ps (a fifth of the step) of the step. This is the response that the transistor loop is to be compared with.

## Results

These come from the model with its placeholder parameters (PARAMETERS in telsil/model.py), printed by make model-loop and make model-step. The chaotic runs last 60 cycles (1.23 us), the off run 200 cycles (4.03 us) and each step run 100 cycles (2.03 us). CPU time is that of the ngspice process on a shared machine, and it ran from 3.9 to 6.5 s per us over repeated runs.

| Run | start_error_ps | phase_error_ps | lock_cycles | inj_error_ps | dll_error_ps | CPU s | CPU s per us |
|---|---|---|---|---|---|---|---|
| chaotic, 200 ps | 205.0 | 13.2 | 2 | 11.5 | 0 | 8.0 | 6.5 |
| chaotic, 300 ps | 305.5 | 13.5 | 2 | 13.9 | 0 | 7.8 | 6.3 |
| chaotic, 400 ps | 403.0 | 13.4 | 2 | 13.8 | 0 | 7.0 | 5.7 |
| off, 300 ps | 305.5 | 15.4 | 9 | | -10 | 20.9 | 5.2 |

In off mode the PI loop alone pulls the 300 ps error in within 9 cycles, so the PFD, TDC value and filter push the right way. It then holds a limit cycle between +4.5 and -15.5 ps, one fine LSB (20 ps a cycle) against the mid-rise TDC. The DLL dithers one fine code about its preset. Injection locks the chaotic runs in two cycles, with the pulses 5.1 to 6.4 ps late on average, which comes from the trim's 8 ps LSB and the 1 ps bridge offsets.

| Step run | settling_cycles | settling_ns | peak_ps | final_ps | CPU s per us |
|---|---|---|---|---|---|
| off | 8 | 160 | 112.0 | 112.0 | 5.5 |
| chaotic | 1 | 20 | 110.1 | 101.5 | 6.2 |

Divider phase in ps after the 100 ps step, first twelve cycles:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| off | 13.8 | 13.8 | 13.8 | 13.8 | 32.9 | 51.9 | 52.5 | 71.3 | 91.4 | 92.0 | 111.4 | 112.0 |
| chaotic | 5.6 | 81.8 | 91.8 | 110.1 | 105.9 | 104.1 | 93.9 | 101.6 | 103.4 | 103.8 | 96.4 | 102.1 |

In off mode nothing moves for four cycles, which is the two registers of latency in the RTL plus the cycle in which the DCO turns the code into phase. The divider then slews by about one fine LSB a cycle and stops without overshoot, so with these gains a 100 ps step is slew-limited by the sigma-delta rather than a linear second-order response. The final value of 112 ps is the top of the limit cycle measured against its mean, and the loop stays there for the rest of the 40 cycles. In chaotic mode the pulses follow the reference at once, because the taps are delayed copies of it, and the ring is pulled within 20 ps of the step by the first cycle. The per-cycle scatter of 5 to 10 ps afterwards comes from the chaotic mask.
