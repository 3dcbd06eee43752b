# Registers

The controller has sixteen 8-bit addresses on an APB bus in the reference domain. pready is always high, so every transfer takes the two cycles of the protocol, and the bus has no error response. A write takes effect on the reference edge that ends its access phase. Reads return the current value at once.

The controller starts itself from reset with the values below, so the chip locks with no write at all. Software normally writes the mode, density, seed and gains once and then only reads the status.

## Map

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | RW | 1 | enable: 0 holds the sequencer in its start step with bias and ring off |
| | | 3:1 | RW | 0 | mode: 0 off, 1 periodic single-phase, 2 periodic all-phase, 3 chaotic; 4 to 7 are dropped |
| | | 4 | W | 0 | restart: writing 1 starts the sequence again from the start step |
| 0x1 | PHASE | 3:0 | RW | 0 | phase of the single-phase mode, 0 to 9; 10 to 255 are dropped |
| 0x2 | DENSITY | 7:0 | RW | 51 | chaotic density, the share of enabled phases in 256ths; 0 is dropped |
| 0x3 | SEED | 7:0 | RW | 1 | code generator seed, loaded on the edge after the write |
| 0x4 | GAIN | 3:0 | RW | 3 | kp_shift, proportional gain 2^(1-shift) fine LSB per TDC LSB until the gain step |
| | | 7:4 | RW | 8 | ki_shift, integral gain 2^(1-shift) fine LSB per TDC LSB a cycle until the gain step |
| 0x5 | WINDOW | 3:0 | RW | 2 | injection window in TDC LSB; 0 is dropped |
| 0x6 | STATUS | 0 | R | 0 | dll_lock |
| | | 1 | R | 0 | dll_fail: the DLL search ended with fine outside 16 to 239 twice; held until a restart while the search runs again |
| | | 2 | R | 0 | band_done |
| | | 3 | R | 0 | band_fail: the band search ended at an end band with its preset clamped, or acquire timed out after its retry and the one rerun of the band search; held until a restart while the band search runs again |
| | | 4 | R | 0 | pll_lock |
| | | 5 | R | 0 | cal_done |
| | | 6 | R | 0 | cal_fail |
| | | 7 | R, W1C | 0 | lock_lost, sticky, cleared by writing 1 |
| 0x7 | STEP | 2:0 | R | 0 | sequencer step: 0 start, 1 DLL, 2 band, 3 acquire, 4 calibrate, 5 run, 6 gain |
| | | 3 | R | 0 | injection on |
| | | 4 | R | 0 | locked (run step, PLL and DLL locked) |
| 0x8 | BAND | 4:0 | RW | 16 | reads the applied DCO band, writes the override value |
| 0x9 | FINE | 6:0 | RW | 64 | reads the applied DCO fine code, writes the override value |
| 0xa | DLL_COARSE | 3:0 | RW | 8 | reads the applied DLL coarse code, writes the override value |
| 0xb | DLL_FINE | 7:0 | RW | 128 | reads the applied DLL fine code, writes the override value |
| 0xc | TRIM | 7:0 | RW | 128 | reads the applied pulse trim, writes the override value |
| 0xd | OVERRIDE | 3:0 | RW | 0 | each bit puts a written value on the output in place of the loop's: 0 band, 1 fine, 2 DLL code, 3 trim |
| 0xe | LOOP_GAIN | 7:0 | R | 0 | mean cycles from TDC count 2 to count 5 in the gain step's two directions, at a quarter fine code; 255 when more |
| 0xf | KP_SET | 3:0 | R | 3 | set Kp shift |
| | | 6:4 | R | 0 | set Kp mantissa: Kp is (1 + mantissa/8) 2^(1-shift) fine LSB per TDC LSB, and Ki the same over 32 |
| | | 7 | R | 0 | gain_fallback: the TDC did not reach count 5 within 256 cycles, so the Kdco bin's gains stay |

The GAIN shifts are those of a DCO at 1 MHz per fine code. The band search measures Kdco and moves both shifts, one for each factor of two from 1 MHz, by at most two down and two up, without changing the registers. These gains act only until the gain step, because the TDC LSB follows the same drive current as Kdco and the bins alone spread the loop gain from 0.06 to 0.27 a cycle. The gain step then measures the whole loop gain and sets Kp for 0.10 a cycle, readable in LOOP_GAIN and KP_SET. Only while the TDC is saturated in acquire are the proportional gain doubled and the integral gain quadrupled, for at most 64 cycles an acquire, its retry included. While the DCO fine override is set the PI filter keeps running on the TDC, so the loop takes over smoothly when the bit is cleared.

## Undefined writes

Every write that would leave a field undefined is dropped, as the map shows, and the field keeps the value it had. The other fields of the same write still take effect.

| Write | Response |
|---|---|
| CONTROL with bit 3 set (a mode of 4 to 7) | mode unchanged; enable and restart written as usual |
| PHASE above 9, or with any of bits 7:4 set | dropped |
| DENSITY of 0 | dropped |
| WINDOW of 0 | dropped |
| any address 0xe or 0xf | dropped, since both are read-only |
| read-only bits of STATUS and STEP | ignored, except lock_lost as above |

## Mode changes

A mode written while the controller is in run mode with a good calibration reaches the mask register at the next reference edge, which is the retime register of the injection path. A mode written earlier, or after a failed calibration, waits: the calibration always runs all-phase, and after a failure the mode stays off until the next restart. A change from off to an injection mode also waits, because the trim does not track in mode off: the calibration runs again from the held trim, and the new mode reaches the pulses when it ends. Every mode change clears the trim tracking's sums, so a window never mixes two modes. In the periodic modes one pulse is dropped every 64 cycles so that the trim tracking sees the pulse count change.
