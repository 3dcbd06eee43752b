# Behavioural loop model

The model closes the whole loop in one ngspice run. The DCO is a Verilog-A phase integrator (model/dco_phase.va, compiled by OpenVAF). The controller runs in d_cosim under Icarus. The PFD and TDC, DLL taps, phase selector and pulse generator are behavioural Verilog with delays (model/telsil_timing.v) in a second d_cosim instance under Verilator. The divide-by-20 is the XSPICE d_fdiv primitive. telsil/model.py holds every parameter, builds the three models, writes the deck and reads the figures back.

```
python3 -m telsil.model --mode chaotic --start-error 300
python3 -m telsil.model --mode off
make -f mk/model.mk model-loop
```

The generated deck, logs and waveforms stay in build/model/loop_MODE/.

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

## Controller stand-in

Until the RTL and its wrapper exist, model/loop_standin.v takes the wrapper's place with the same flat ports (din[12:0], dout[41:0]). It holds band and DLL code, runs a PI filter on the mid-rise TDC value (Kp 0.22, Ki 1/64 fine LSB per TDC LSB) with a first-order sigma-delta on fine, and draws a new mask every cycle with density 0.5 from an xorshift generator. Trim is set by the driver to the value that centres the mean pulse on the ring's zero-pull point when the TDC reads zero. This stands in for the calibration step and is exact only to a trim LSB.

The start error is set by the DCO's start phase and the divider's start count. The figures are measured from the run itself: start_error_ps is the first ref to divider offset, phase_error_ps the largest offset over the last ten reference cycles, lock_cycles the first cycle from which every offset stays within 2 TDC LSB, and inj_error_ps the largest ring offset at a pulse centre over the last ten cycles.

## Results

Default parameters, stand-in controller, 1.2 us chaotic runs (60 cycles) and a 4.0 us off run (200 cycles), CPU time of the ngspice process:

| Run | start_error_ps | phase_error_ps | lock_cycles | inj_error_ps | CPU s | CPU s per us |
|---|---|---|---|---|---|---|
| chaotic, 200 ps | 204.9 | 12.7 | 3 | 16.3 | 5.2 | 4.3 |
| chaotic, 300 ps | 305.4 | 12.2 | 3 | 17.6 | 5.0 | 4.1 |
| chaotic, 400 ps | 403.1 | 12.1 | 3 | 17.9 | 5.6 | 4.5 |
| off, 300 ps | 305.4 | 15.4 | 29 | | 15.9 | 3.9 |

In off mode the PI loop pulls the 300 ps error in within 29 cycles and then holds a limit cycle of one fine LSB (20 ps a cycle) against the 35 ps TDC. Injection takes out about 0.3 of the offset per pulse and locks the chaotic runs in three cycles, with the pulses settling 7 to 9 ps late on average. That residual comes from the trim's 8 ps LSB and the 1 ps bridge offsets.
