# Block benches at the crossings of passives against transistors

The specified corners move the passives with the transistors, so ss comes with high R and C and ff with low R and C. The circuits place kit passives in four cells: a res_high_po_0p35 resistor and two MIM capacitors in bias, the MIM band bank and the ring-node capacitor in dco, MIM stage loads in delay_line, and the res_high_po resistor that sets pulse_gen's pulse width. The passives therefore set the bias current, the DCO's band frequencies, the DLL's delay and the injection pulse width, and we ran each block's shortest bench once with the passives on the opposite side of the transistors.

## Crossings

| Corner | Transistors | Passives | Supply | Temperature |
|---|---|---|---|---|
| ss_low_rc | ss | res low, cap low | 1.71 V | 125 C |
| ff_high_rc | ff | res high, cap high | 1.89 V | -40 C |

Both are [[corner]] entries of benches/crossings.toml with the keys process, vdd, temp, res and cap. signoff builds each run's model header from the kit's continuous models (libs.tech/combined in the PDK). It takes the transistor parameters from parameters_fet_ss or parameters_fet_ff, the resistor and capacitor parameters from parameters_res_low and parameters_cap_low (or the high pair), and the legacy rescap file of the same pairing (res_low__cap_low or res_high__cap_high). We read the header of each run to check this. The kit holds these files for every pairing, and its own ll, hh, hl and lh libraries combine them with tt transistors. The passives move as follows:

| Parameter | low | nominal | high |
|---|---|---|---|
| res_high_po sheet resistance (ohm/sq) | 277 | 325 | 370 |
| MIM area capacitance (fF/um2) | 1.78 | 2.00 | 2.23 |
| MIM edge term dw (um) | 0.055 | 0.150 | 0.245 |

## Running

`make crossings` runs every bench at both crossings, two ngspice processes at a time, and `make crossings CROSSING_BENCHES="tdc pulse"` runs a subset. It pins supply and temperature to each crossing's own values with --at. Without that, signoff also applies the locked rows' supply and temperature sweeps (ss at -40 C, ff at 125 C and 1.71 V) at every corner named by --corner, and a first try started such extra runs of the dco and dll benches before it was stopped. The target fails when any run is void, as the dco run at ff_high_rc is now.

The decks are those of commit 37b4f49. The dco, dll, output and pulse benches are being changed on other branches, and these figures come from the decks as they stand there.

## Results

Every figure below comes from the schematic (no layout is drawn yet), in two `make crossings` runs on the circuits and decks of 37b4f49, the first with CROSSING_BENCHES set to bias, divider, tdc, pulse and arbiter and the second to dco, output and dll. The dco run at ff_high_rc is void (see Misses), and its figures in the table are read from that run's log. Limits marked "typical" are block budgets that the architecture states at typical only. They are printed for comparison and are not counted as misses. The other limits are budgets stated for every condition or every corner, for the fastest or slowest condition, or for the injection pulse as a whole, and we hold both crossings to them.

| Bench | Figure | ss_low_rc | ff_high_rc | Limit | From |
|---|---|---|---|---|---|
| bias | settle_us | 0.159 | 0.169 | at most 1 | bias budget, typical |
| bias | nbias_v | 0.977 | 0.801 | | |
| bias | pbias_v | 0.308 | 0.547 | | |
| bias | ibias_ua | 30.1 | 12.0 | | |
| bias | ibias_p_ua | 30.4 | 11.8 | | |
| bias | bias_power_uw | 104.8 | 45.3 | at most 300 | bias budget, typical |
| bias | off_current_ua | 0.00057 | 0.00008 | | |
| bias | nbias_off_v | 3.3e-8 | 3.2e-8 | | |
| dco | f_low_ghz | 0.556 | 0.682 (void) | at most 0.9 | row dco_low |
| dco | f_high_ghz | 1.141 | 1.827 (void) | at least 1.1 | row dco_high |
| dco | overlap_pct | 60.9 | 52.3 (void) | at least 20 | row dco_overlap |
| dco | fine_lsb_mhz | 0.753 | 0.571 (void) | 0.3 to 1 | dco budget, typical |
| dco | fine_sign | -1 | -1 (void) | | |
| dco | lock_band | 3 | 16 (void) | | |
| dco | lock_fine | 78 | 68 (void) | | |
| dco | lock_ghz | 0.9988 | no figure | | |
| dco | period (ns) | 1.0012 | no figure | | |
| dco | pulse_count | 20 | no figure | | |
| dco | inj_width_ps | 93.6 | no figure | 100 to 150 | injection pulse, frequency plan |
| dco | beta_early | 0.147 | no figure | 0.2 to 0.5 | pull curve, analog blocks |
| dco | beta_late | 0.084 | no figure | 0.2 to 0.5 | pull curve, analog blocks |
| dco | zero_pull_ps | 8.6 | no figure | | |
| dco | zero_pull_out_ps | -539.1 | no figure | | |
| dco | pull_zero_crossings | 1 | no figure | exactly 1 | row dco_pull_zero, tt only |
| dco | pull_sign_changes | 2 | no figure | | |
| dco | flat_ps | 0 | no figure | | |
| dco | pull_peak_ps | 19.5 | no figure | | |
| output | duty_pct | 50.56 | 50.70 | 47 to 53 | row duty_corners |
| output | out_freq_ghz | 0.845 | 1.180 | | |
| divider | div2_ok | 1 | 1 | 1 (toggles at 1.5 GHz) | div2 budget, every condition |
| divider | div10_ok | 1 | 1 | 1 (toggles at 750 MHz) | div10 budget, every condition |
| divider | div10_duty_pct | 50.58 | 50.15 | 50 | div10 budget, typical |
| divider | div2_power_uw | 85.0 | 96.7 | at most 1000 | div2 budget, typical |
| divider | div10_power_uw | 121.9 | 145.4 | at most 1000 | div10 budget, typical |
| divider | div_rst_edges | 1 | 1 | | |
| divider | div_rst_delay_ns | 1.107 | 0.817 | | |
| divider | div_delay_ps | 695.2 | 405.4 | | |
| tdc | tdc_lsb_ps | 56.7 | 30.0 | 25 to 60 | pfd_tdc budget, typical |
| tdc | tdc_codes | 6 | 8 | | |
| tdc | tdc_monotonic | 1 | 1 | | |
| tdc | lead_flip_ps | -0.31 | -0.31 | -5 to 5 | pfd_tdc budget, typical |
| tdc | code_settle_ns | 1.51 | 0.81 | at most 2 | pfd_tdc budget, typical |
| tdc | tdc_power_uw | 66.5 | 76.1 | at most 500 | pfd_tdc budget, typical |
| dll | tap_error_ps | 27.9 | 40.0 | at most 50 | row dll_taps_corners |
| dll | tap10_error_ps | 17.4 | 15.8 | | |
| dll | dll_coarse | 14 | 2 | | |
| dll | dll_fine | 85 | 182 | | |
| dll | dll_power_mw | 0.685 | 0.794 | at most 1.5 | delay_line budget, typical |
| pulse | trim_range_ns | 2.160 | 1.484 | at least 1.2 | pulse_gen budget, fastest condition |
| pulse | trim_lsb_ps | 8.47 | 5.82 | at most 12 | pulse_gen budget, slowest condition |
| pulse | pulse_width_ps | 104.3 | 147.0 | 100 to 150 | injection pulse, frequency plan |
| pulse | pulse_width_min_ps | 91.6 | 132.5 | 100 to 150 | injection pulse, frequency plan |
| pulse | train_error_ps | -12.2 | 2.0 | -5 to 5 | trim pattern dependence, injection timing budget |
| pulse | trim_step_128_ps | -1.96 | 4.00 | | |
| pulse | select_spread_ps | 0.49 | 0.40 | at most 8 | selector path spread, injection timing budget |
| pulse | mask_glitch | 0 | 0 | | |
| pulse | delay_trim0_ns | 2.629 | 1.501 | | |
| pulse | delay_trim128_ns | 3.707 | 2.251 | | |
| pulse | select_power_mw | 0.077 | 0.088 | at most 0.5 | phase_select budget, typical |
| pulse | pulse_power_mw | 1.392 | 1.589 | at most 1 | pulse_gen budget, typical |
| arbiter | early_flip_ps | 1 | 1 | -5 to 5 | row arbiter_early |
| arbiter | lead_flip_ps | 1 | 1 | -5 to 5 | row arbiter_lead |

The divider and tdc benches place no kit passive, and their figures match those recorded at ss and ff in the Dividers and PFD and TDC notes. pulse_gen's power also matches the ss and ff figures of the pulse_gen power note, since its switched load is transistor capacitance.

## Misses

- dco at ff_high_rc: the run is void. The lock-code period is measured from the first and fourth rising edges after 12 ns with the run stopped at 16 ns, so it needs the ring above about 1.006 GHz when the first edge falls late. At lock_band 16 and lock_fine 68 the fourth edge lies past 16 ns, the measure fails and ngspice reports errors, so lock_ghz prints 0 and the pull sweep's script does not run. signoff therefore reports dco_low, dco_high and dco_overlap as not measured there, although the band figures printed before that point lie inside their limits. The bench must give the lock period a longer window before this crossing can be judged.
- pulse at ss_low_rc: pulse_width_min_ps is 91.6 ps against 100 ps, and the dco bench's mean injection width is 93.6 ps. The width is set by the res_high_po resistor into an nfet gate capacitor, which was centred over conditions where the resistor moves with the transistors. The pulse bench at ss gave 133.4 to 144.5 ps and at ff 110.3 to 118.0 ps (`make bench-pulse CORNER=ss` and `CORNER=ff`, schematic, same commit), so the crossing takes about 40 ps off the width with slow transistors. That resistor is pulse_gen's only passive. ff_high_rc gives 132.5 to 147.0 ps, 3 ps inside the upper limit.
- pulse at ss_low_rc: train_error_ps is -12.2 ps against 5 ps. The pulse_gen train note records the same fault at ss (-14.8 ps), and the crossing changes it little.
- dco at ss_low_rc: beta_early is 0.147 and beta_late 0.084 against 0.2 to 0.5. The late side is the narrow late lobe at 125 C that the late pull note describes, and the early side also falls short here, probably because of the narrow pulse above.

Among the typical budgets only pulse_power_mw is exceeded (1.39 and 1.59 mW against 1 mW), as at the corners.

The bias current moves from 12.0 uA at ff_high_rc to 30.1 uA at ss_low_rc, wider than the 14 to 29 uA over the corners and the supply and temperature crossings in the Bias note. The DLL still locks at both crossings, but near both ends of its coarse range. A higher coarse code gives a longer delay, and ss_low_rc locks at code 14 of 15 because the large bias current and the low MIM load both shorten the stages. ff_high_rc locks at code 2 for the opposite reason. The dll bench prints no delay range, so the delay_line budget of 16 to 24 ns under every condition is not judged here.

## CPU time

| Bench | ss_low_rc (bench_cpu_min) | ff_high_rc (bench_cpu_min) |
|---|---|---|
| bias | 0.017 | 0.015 |
| dco | 2.137 | 1.281 |
| output | 0.155 | 0.176 |
| divider | 4.287 | 5.017 |
| tdc | 5.453 | 6.293 |
| dll | 7.656 | 9.996 |
| pulse | 2.915 | 3.808 |
| arbiter | 3.748 | 4.181 |
