Design review
=============

The plan's design review came before any design work and worked from the requirements and the plan
alone. It reported only faults shown with a failing case, and the plan was fixed for each. A second
reading of the plan added the cases in the last table. No limit of the specification was eased for any
of them.

Each row names the test or run that covers the case and says whether that test exists in the project yet.
A test that does not exist yet stands in signoff/pending under its own key.

First review, serious findings
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 24 10

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - Calibration sweeping trim upward never crosses a DCO period, so a first pulse 0 to 0.5 ns late gives cal_fail
     - serious
     - Injection starts at trim mid-scale, where the ring snaps to the nearest edge, then steps of at most 32 LSB toward zero and halving steps, both signs confirmed 4 LSB either side
     - Model calibration with the pulse-path delay stepped over one DCO period; logic bench case e0 = +0.3 ns
     - no
   * - Acquisition through a saturated TDC takes 9 to 40 us, so lock time reaches 41 to 62 us
     - serious
     - Count plus Johnson state at both window ends, Kdco from two fine codes, integrator preset from the residual, div10 released on a retimed reference edge, gains raised until the TDC is in range
     - Model cold start at each corner over eight divider phases; logic bench with Kdco 0.3 MHz and a 60 ps TDC LSB
     - no
   * - Bang-bang DLL tracking dithers the taps by 15 to 25 ps at tap 10
     - serious
     - In run mode the code moves only when 32 accumulated decisions pass a threshold
     - RTL unit bench of the DLL control (no move on alternating decisions); dll bench and loop run code peak-to-peak over 300 cycles
     - RTL unit bench only
   * - A flip-flop phase detector locks tap 10 early by its setup offset (68 to 123 ps at ss)
     - serious
     - Cross-coupled NAND arbiter fed by tap 0 and tap 10 through identical buffers; lead is an arbiter too
     - arbiter bench, skew in 2 ps steps; dll bench prints tap 10 apart
     - yes
   * - A lone NMOS pull-down gives a one-sided pull with a 200 to 300 ps dead zone
     - serious
     - The injection switch shorts A and B while they cross, with dummies on the other pairs. A series device gated by node c lets it conduct only at the crossing where A falls, because A and B also cross as A rises and gave a second weak zero there. The other half period then has no pull, far from the stable zero
     - dco bench pull curve with pulse_gen driving the switch (10 ps steps within 150 ps of the zero); the own row dco_pull_zero at typical
     - yes
   * - Fixed per-phase errors set the chaotic spur near -28 to -34 dBc
     - serious
     - 50 MHz component of tap and selector errors held to 7 ps, rho beta between 0.1 and 0.2, per-tap and per-path delays in the model
     - Model chaotic spur from per-tap fits with the density swept
     - no
   * - The transistor loop's injection error is the model's calibration error
     - serious
     - Delays fitted with each block driven and loaded by its real neighbours; the loop bench prints the common part of the per-phase error apart
     - loop bench inj_common_ps; zero-pull point with pulse_gen in the dco and loop benches; the ring run that timed the whole core's pulses against the path runs (core_path_shift_ps) is out of the bench, since the shift was printed and not applied
     - yes
   * - The locked corners are not the delay extremes, so ranges sized there fail at the crossings
     - serious
     - Every range sized under every condition, the crossings are rows of the short benches, trim has 8 bits
     - Crossing rows of dco, output and dll
     - yes
   * - DLL drift rails the fine code silently and recovery skips the DLL
     - serious
     - Coarse walked with fine at mid-scale, coarse hops near a fine rail, a DLL lock monitor restarts from the DLL step
     - Model run with temperature and supply ramps after lock, forced fine-rail case
     - no
   * - Supply droop rails the DCO fine code and the response drops the clock for 30 to 60 us
     - serious
     - Integrator hops one band by the measured step with injection on; chaotic-mode trim tracking on the TDC to pulse-count correlation
     - Model run in chaotic mode with a 2.5% supply ramp and a 40 K ramp
     - no

First review, minor findings
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 20 10

   * - Case
     - Fix
     - Covered by
     - Exists
   * - Kp for 1 MHz is 0.22, and fixed shifts spread the bandwidth from 0.14 to 1.15 MHz
     - Kp and Ki scaled by the measured Kdco
     - Model phase-step bandwidth at each corner
     - no
   * - DLL acquisition takes 48 to 92 cycles
     - Budgeted at 2 us
     - Model cold start at ss
     - no
   * - At 60% duty the falling-edge read of therm leaves 8 ns
     - therm and lead have their own first register; flow constrained with 40% and 60% duty
     - RTL of the TDC value; flow
     - RTL only
   * - The sigma-delta leaves 2.4 to 3.7 ps in band at beta 0.2
     - Budget line of 3 ps, checked at the smallest beta
     - Noise budget
     - no
   * - Band coverage closes only for a fast-to-slow frequency ratio up to 2.23
     - A sixth band bit if the measured ratio exceeds 2.2
     - dco bench at every corner and crossing
     - yes
   * - A header drop over 155 mV alone takes duty under 47%
     - Header drop held to 100 mV, buffer's first stage centred on the ring's swing
     - output bench
     - yes
   * - Trim stages that do not settle in the 1 ns gap make all-phase and chaotic timing differ by up to 115 ps
     - Each stage settles within the gap
     - pulse bench, isolated pulse against a train at maximum trim (make bench-pulse, outside sign-off)
     - yes
   * - A start error over half a DCO period captures the neighbouring edge
     - lock_start is 200 to 400 ps
     - loop bench start_error_ps
     - yes
   * - A single linear beta understates the pull of large steps by 12 to 38%
     - The model uses the measured pull table
     - Model agreement on the loop bench's step
     - no
   * - The transistor loop may run 16 to 120 minutes a simulated microsecond
     - Measured on the first assembled core, two-run form above 30 minutes a corner
     - loop bench loop_cpu_min_per_us: about 80 at tt alone and 103 to 123 with every core busy, so the closed-loop run takes 28 to 43 minutes a corner and the two-run form is due (on signoff/pending)
     - yes
   * - The benches sum to about 250 CPU-minutes
     - Sweeps beyond the rows are make targets
     - CI time and each bench's bench_cpu_min: 80 minutes and about 375 CPU minutes in the clean-clone run of dc03207, over the aim (ci_time on signoff/pending)
     - yes
   * - A TDC whose zero code covers both signs has a dead zone at lock
     - Mid-rise signed value
     - RTL unit bench of the TDC value
     - yes

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 20 10

   * - Case
     - Status
     - Fix or reason
     - Covered by
     - Exists
   * - DLL loss of lock trips after 64 equal decisions while tracking is still correcting a 50 ps supply step
     - fixed
     - Loss is declared at a fine rail for 64 cycles or after 64 decision windows in a row that all move the code the same way, and tracking steps grow after consecutive equal windows
     - RTL unit bench of the DLL control; logic bench cases ramps and dll_rail
     - yes
   * - The arbiter output is not held, so neither reference edge reads early correctly
     - fixed
     - early is captured in a flip-flop clocked by tap 1 inside delay_line and read on the falling reference edge
     - dll bench (locks from the arbiter's own decisions)
     - yes
   * - Trim runs out of range after lock with no recovery
     - fixed
     - Near a rail the controller masks injection, moves trim by one DCO period toward the other end, recalibrates and unmasks
     - RTL unit bench of the controller (trim rail case); logic bench case tracking_single
     - yes
   * - Injection alone passes the transistor lock rows even with a faulty PLL loop
     - fixed
     - The settling run starts with injection off and switches it on only once the TDC reads within two LSB, and lock_correction judges the integrator's steps against the PFD's zero in the transistor run
     - loop bench settling run (lock_settle) and transistor run (lock_correction); the runs with the lead output inverted or stuck, outside CI (doc/notes/loop-lead-faults.md)
     - yes
   * - The divider count and Johnson state can be read from different cycles
     - fixed
     - The band search keeps a second copy of the count updated half a divider cycle later and reads the copy that the sampled Johnson state shows is not changing
     - RTL unit bench of the band search; logic bench cases band_edge_high and band_edge_low
     - yes

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 30 30 12

   * - Finding
     - Fix
     - Covered by
     - Exists
   * - The delay line is measured before it settles
     - Faster starve gate lines, decisions every fourth cycle during acquisition, benches read settled edges
     - dll bench prints tap 10 for each cycle after its last step; dll_step bench (code step 128 to 64 at ss and ss -40 C); loop bench reads its delay line runs on the fourth edge and presets the code lines at the operating point
     - yes
   * - Tap mismatch misses the row in 8 of 20 samples
     - Four times the starve area, equal sense and tap loads
     - dll bench, 20 mismatch samples, with tap 5's rms printed
     - yes
   * - The injection-timing figure cannot show a trim error
     - Measured against the reference's time base
     - loop bench inj_error_ps; unit test with a planted 40 ps trim offset (tests/test_measure.py)
     - yes
   * - An open-loop trim misses the lock point
     - The controller's calibration, run in the model fitted at the corner with every window in the characterization
     - loop bench (trim printed beside trim_characterized); logic bench offset cases
     - yes
   * - Seventeen cycles with injection on cannot tell a good loop from a bad one
     - The two-run form with lock_settle, lock_count and lock_correction
     - loop bench settling and transistor runs; the inverted-lead run outside CI (doc/notes/loop-lead-faults.md)
     - partly
   * - The walking-pulse pull sweep locks the ring
     - Each offset set against the measured ring, two runs walking each way
     - loop bench pull characterization (widest offset gap printed)
     - yes
   * - The integrator has no hold
     - Held while the TDC is saturated in run mode with injection on
     - RTL unit bench of the controller (16 saturated cycles, integrator unchanged)
     - yes
   * - The pull is weak on its late side
     - Stronger late pull of the c-gated device
     - dco bench dco.pull_beta_min at every corner
     - yes
   * - Minor: duty measured at a fixed 0.9 V
     - Half the corner's supply
     - output bench
     - yes
   * - Minor: a phase that never fired counted as 0 ps
     - It fails the figure
     - tests/test_measure.py
     - yes
   * - Minor: m without mult in dco and pulse_gen
     - mult beside m
     - circuits/dco.spice, circuits/pulse_gen.spice
     - yes
   * - Minor: the systematic tap error put down to the mid 6 load
     - Sense and tap loads made equal, the note corrected
     - dll bench
     - yes

Review of the two-run loop bench
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 30 30 12

   * - Finding
     - Fix
     - Covered by
     - Exists
   * - The settling run had no end and cost hours
     - Starts from the model's settled state, a fixed 25 cycles, the divider edge from the model's phase
     - loop bench settling run, its length and CPU minutes printed
     - yes
   * - The ten-cycle run failed a right loop and passed a wrong lead
     - A two-cycle injection-off run corrects the integrator, two reference steps either side of the PFD's zero, a 10 ps threshold and both signs needed
     - loop bench transistor run; unit test with the PFD's zero at +8 ps (tests/test_measure.py); the inverted and stuck lead runs at ss outside CI (make loop-faults, doc/notes/loop-lead-faults.md: correction_errors 9, 1 and 8)
     - yes
   * - The model's agreement measured the sigma-delta, not the model
     - The model fed the transistor run's TDC codes from its start state
     - loop bench model_error_pct (model.replay_run); unit tests of measure.trajectory_gap (equal trajectories with different dither give 0%, a pull 40% low gives over 20%) and of the recorded detector file; a missing controller log fails (tests/test_model_log.py); the figure misses (signoff/pending)
     - yes
   * - A start of 300 to 400 ps with injection on can slip to the wrong point
     - Injection switched on once the TDC reads within two LSB, starts of 300, 400 and 200 ps
     - loop bench settling run at each corner; dco bench capture range and stable zero count
     - yes
   * - Holding the integrator while the TDC is saturated can stall acquisition
     - Acquire integrates the clamped saturated value and a time-out reruns the band search; the hold applies in run mode with injection on
     - RTL unit bench of the controller (acquire time-out case); logic bench cold starts
     - yes

Review of the calibrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 30 30 12

   * - Finding
     - Fix
     - Covered by
     - Exists
   * - The loop bench's decks run at two accuracies, since ngspice forces trtol to 1 in decks with XSPICE devices
     - Every deck of the loop and model benches at trap, trtol 3 (xtrtol 3 where XSPICE devices are present) and a 15 ps maximum step
     - loop bench; the ring run's corrections stayed under one fine LSB and 5 ps at every corner, and the ring run is out (doc/notes/loop-core-start.md); the whole loop bench at half the step (make loop-convergence)
     - yes; the half-step run at tt moves the ring 0.05% and the divider delay, pull zero and TDC LSB 2.5 to 3.7 ps (loop_convergence on signoff/pending, doc/notes/loop-convergence.md)
   * - The sign-off cannot hold its own rows within CI
     - Bench budgets of model 12, loop 50 a corner and block benches 75 in all; every bench prints bench_cpu_min
     - CI run's bench_cpu_min and wall time in the README's cost table (ci_time on signoff/pending while over)
     - yes
   * - The model's pull is weaker than the table it is fitted to
     - The offset held at the pulse's start and the tabled shift applied once over the pulse
     - DCO-only model deck firing isolated pulses at tabled offsets (tests/test_model_pull.py)
     - the test yes, as an expected failure: the held form stopped the detector values between the two co-simulations in the loop decks and is withdrawn (model_pull_hold on signoff/pending)
   * - model_agreement does not compare a step response
     - A step of three to five TDC LSB in off mode on the oscillator side closed by the controller, and an injection step from 100 ps late in the transistor run, each replayed by the model with the recorded TDC values; the decay area compared on its own row
     - loop bench model_error_pct, model_decay_error_pct; unit tests of measure.trajectory_gap and measure.decay_comparison (Kdco 20% off, pull 20% weak, equal trajectories)
     - yes
   * - No cold start locks at ff in the model, because its divider divides by 40
     - Clock-to-output delays under 0.4 of the DCO period, the rest on the divider's outputs
     - model deck counting divider edges at 1.2 GHz with a 908 ps delay (tests/); model bench cold starts at every corner
     - yes
   * - The controller can loop for ever without a flag
     - band_fail and dll_fail, a 250-cycle acquire time-out with one retry, Kp doubled and Ki quadrupled for at most 64 cycles with both gains referred to 0.5 MHz a code, the DLL walk at fine 192, loss of DLL lock on 64 one-way windows
     - logic bench cold starts at the tt, ss and ff fits of the sign-off run of b2c9f52 and at the six bin edges, unreachable band and too short a line, coarse hop and 5 mV supply step; telsil_ctrl_tb, telsil_dll_ctrl_tb with targets over a whole coarse step, and the Icarus reset test
     - yes; the calibration's search time and residual and its capture by the pull's weak second zero stay listed misses (calibration_search and calibration_second_zero on signoff/pending)
   * - The trim rail recovery moves a fixed 125 codes
     - At a rail, injection masked, trim to mid-scale and the whole calibration rerun
     - logic bench drift ramps into the rail at a 5.9 ps and a 10 ps LSB; telsil_ctrl_tb trim rail case
     - yes; both logic bench ramps settle on the weak second zero and are listed misses (calibration_second_zero on signoff/pending)
   * - The delay line's five-stage wave comes from the line's length on shared gate lines
     - Stage 0 and the dummies on their own replica gate lines
     - dll bench, each stage's delay printed
     - the bench yes; the replica lines were built on a resized line that moves tap 0 about 530 ps and is not in the product yet (dll_resized_line and dll_tap_spread on signoff/pending, doc/notes/dll-resized-line.md)
   * - The random tap error is set by the second-half pfet switch
     - Switches and buffer inputs resized at L 0.5 um, bias chain scaled
     - 20-sample dll run with tap 5's rms beside the estimate
     - no; the resized line gave 10.0 ps rms at tap 5 and every sample within 50 ps, but is not in the product yet (dll_resized_line, dll_random_error and telsil:spec:dll_taps on signoff/pending)
   * - The delay line moves 11.7 ps a millivolt of supply
     - A starve current that tracks the supply, or a regulated line supply
     - dll bench tap10_supply_ps_mv at every corner with its own row dll_supply; dco bench dco_supply_mhz_per_mv for the datasheet
     - the bench and row yes; no circuit change is built, since tap 10 shortens as the supply rises and a tracking current makes it worse (telsil:spec:dll_supply on signoff/pending)
   * - Minor: the dll bench runs with a 50 ps step
     - A maximum step of 20 ps, with a search that needs fewer settling edges
     - dll bench at every corner and sample (doc/notes/dll-bench-time.md)
     - yes
   * - Minor: a settling figure printed the record length when the response never settled
     - No figure, and the bench says why; the settling run checks that it reached its last reference edge
     - model bench step figures; loop bench settling run
     - yes
   * - Minor: telsil_calibrate maps to about 5,200 generic cells, mostly its tracking multipliers
     - Serial shift-and-add products over 16 cycles after each tracking window
     - make rtl-synth (yosys generic cells), the logic bench's tracking cases
     - yes; 2,291 cells against 5,189, and telsil_ctrl 7,812 against 10,646
   * - Minor: mode off to chaotic applies a stale trim, and the tracking count is not cleared on a mode change
     - A change from mode off to an injection mode recalibrates from the held trim with no pulse at the stale trim, and any mode change clears the tracking sums
     - logic bench mode_off_drift; telsil_ctrl_tb
     - yes; mode_off_drift recalibrates 19.0 ps early, a listed miss (calibration_search on signoff/pending)
   * - Minor: the fine step is reported at the upper of the two bang-bang codes only
     - Tap 10's error printed at both codes of the pair, and the worst tap taken at the worse one
     - dll bench tap10_early_error_ps and tap10_late_error_ps at every corner
     - yes

Review of the matched line, the failure paths and the step comparison
---------------------------------------------------------------------

Findings 8 and 9 of this review (the band bank and the matched line) and the model's pull once a pulse (part of finding 7) are covered with the delay line and the band bank, which are not built yet. The rows below are the loop gain, the calibration, the failure paths, the settling run's count and the sign-off's time.

.. list-table::
   :header-rows: 1
   :widths: 28 30 30 12

   * - Finding
     - Fix
     - Covered by
     - Exists
   * - Every preset run at ff uses half the chip's loop gain
     - The wrapper's preset starts and the model's preset runs take Kp from the controller's own gain-step arithmetic on the fit; loop_bandwidth as a locked row
     - tests/test_model_gain.py (the RTL gain step on the tt, ss and ff fits gives the preset's Kp); model bench step_bandwidth_mhz at every corner
     - yes
   * - The loop gain follows the TDC LSB, which the Kdco bins ignore
     - The gain step after acquire: a fine offset each way, the cycles from TDC count 2 to count 5, Kp set for 0.10 a cycle with a 3-bit mantissa (doc/notes/rtl-gain-step.md)
     - telsil_gain_tb at the bin edges and TDC LSBs of 25 and 60 ps (set gain 0.094 to 0.102); telsil_ctrl_tb; the logic bench's cold starts print the set gain
     - yes
   * - The raised-gain bound was applied to the wrong quantity
     - Gains raised only while the TDC is saturated, at most 64 cycles an acquire; the Kdco bins back at 1 MHz
     - telsil_ctrl_tb (time-out retries at normal gains); the logic bench's cold starts at every fit and bin edge
     - yes
   * - The product still loops without a flag
     - dll_fail, band_fail, the 250-cycle time-out with one retry and one band-search rerun, back in at the normal gains
     - telsil_ctrl_tb; logic bench band_unreachable_slow, band_unreachable_fast, dll_too_short, dll_rail
     - yes
   * - The calibration settles on the pull's weak second zero
     - 16-code steps, the stiffness check (toggle 8 codes each cycle for 2 + 32 cycles, 0.625 LSB), two restarts 64 codes toward mid-scale, then cal_fail (doc/notes/rtl-calibration-stiffness.md)
     - telsil_calibrate_tb (a ring that follows a tenth of the step is refused); the logic bench's strong-zero sweep over one ring period at each corner
     - yes
   * - Nothing in the sign-off runs the calibration on the pull's true shape
     - The logic bench on the three fitted pull tables, with the strong zero swept; the model's pull once a pulse waits for the delay line's change
     - the logic bench's zero_sweep and weak-zero cases
     - partly; the model still reads the table at the live offset (model_pull_hold on signoff/pending)
   * - Changed plan 1: the stiffness check could accept the weak zero at half an LSB
     - Accepted at 0.625 LSB, over the half LSB of a sign that follows the toggle; 0.75 LSB refused the strong zero at ss, which sums down to 0.69 LSB; a failed confirmation takes the same restart
     - the logic bench's weak-zero case on the tt table with the weak slope at 0.01 and the integrator's fraction at one half
     - yes
   * - Changed plan 3: at ff the trim rail recovery trips loss of lock
     - The recovery runs as the calibrate step, where the loss-of-lock count does not run
     - the logic bench's drift into ff's bottom trim rail (cal_done, no lock_lost, no acquire rerun)
     - yes
   * - Changed plan 5: gains set as shifts cannot hold 0.10 a cycle at the bin edges
     - Kp with a 3-bit mantissa, rounding within 6.3%
     - telsil_gain_tb and the logic bench's bin-edge cold starts, set gain within 15% of 0.10
     - yes
   * - The sign-off has no room for the layout, the noise budget and the flow
     - Loop and model rows first; the ring run out, the start run starting as the core does and placing the transistor run; the supply step at the corners only; decks off the loop's chain at nice 10 and parallel decks sized to the free cores; the configurations side by side
     - the CI run's wall time and bench_cpu_min, the README's cost table (doc/notes/ci-run-time.md); loop bench start_placement_error_ps with its own row loop_start_placement
     - partly; the arbiters alone, the cold starts from a shared state and the path run at the search's first code were tried and are not in (arbiter_bench_alone, model_cold_start_share, path_run_first_code on signoff/pending); the placement misses by 0.9 ps at ss
   * - The settling run's count does not follow the loop it measures
     - The run stops once injection has been on for twelve cycles, with a time-out at twice the count that the fitted gains need
     - loop bench settling_cycles and settling_cycles_needed
     - yes
   * - Minor: the loop bench writes characterization.pkl, which nothing reads
     - The file is no longer written
     - loop bench run folder
     - yes
   * - The shipped controller drives the delay line's DAC in the wrong sense and never locks
     - FINE_GROWS_DELAY defaults to 1, the wrappers set no sense, and the fit fails on a differing one
     - the logic bench's shipped_defaults cases, tests/test_model_senses.py
     - yes
