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
     - loop bench inj_common_ps; zero-pull point with pulse_gen in the dco and loop benches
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
     - not built yet
     - The loss-of-lock monitor is not built yet. It will declare loss only at a fine rail or after more equal decisions than the largest allowed disturbance needs, and tracking steps grow after consecutive equal batches
     - Model run with a supply step after lock
     - no
   * - The arbiter output is not held, so neither reference edge reads early correctly
     - fixed
     - early is captured in a flip-flop clocked by tap 1 inside delay_line and read on the falling reference edge
     - dll bench (locks from the arbiter's own decisions)
     - yes
   * - Trim runs out of range after lock with no recovery
     - not built yet
     - Trim tracking is not built yet. Near a rail it must mask injection, move trim by one DCO period and recalibrate
     - Model run with a temperature and supply ramp after calibration at a trim rail
     - no
   * - Injection alone passes the transistor lock rows even with a faulty PLL loop
     - still open
     - The loop run starts with chaotic injection on. Settling with injection off and the PI loop alone needs several microseconds on transistors
     - loop bench
     - no
   * - The divider count and Johnson state can be read from different cycles
     - not built yet
     - The band search is not built yet. It will keep a second copy of the count updated half a divider cycle later and select the stable copy from the Johnson state
     - Logic bench with clock-tree delay on the divider domain
     - no
