# Dividers

The dividers take the DCO output to the reference rate in two steps. div2 is a nine-transistor TSPC flip-flop with its state fed back, followed by two inverters that give q and qb. div10 is a Johnson counter of five static master-slave flip-flops clocked by div2's q, with transmission-gate latches and a shared two-inverter clock buffer. out is the first flop's q through two inverters, and state4 to state0 are the flop outputs through one inverter each.

- Self-correction: the first flop takes d0 = not (q4 or (q3 and not q0)) in place of not q4. Every one of the 22 unused states falls into the count, which we checked by stepping all 32 states through the next-state function.
- Reset: rst high clears both latches of every flop, so the counter holds 00000 with out low whether clk runs or not. The first out rising edge comes on the first rising clk edge (div2 q) after rst falls. A release closer to an edge than the recovery time (between 105 and 205 ps at tt) misses that edge and waits for the next. The reference and the DCO are not related before lock, so the logic sees this as one clk period (1.33 to 2 ns) of uncertainty in where the divider starts.
- The TSPC stage holds its state on dynamic nodes for half a DCO cycle only. It must not be left with a stopped clock and then expected to keep its phase.

## Results

divider bench (benches/divider.sp): a 1.5 GHz clock with 60 ps edges behind 100 ohm into div2, div10 as its load, pfd_tdc's div input as the load of div10, and rst released 7.1 ns into the run. div_delay_ps is measured in a second run at 1.0 GHz, from the clk rising edge at the div2 input to the out rising edge it causes. Power is at 1.5 GHz.

| Condition | div2_ok | div10_ok | div10_duty_pct | div_rst_edges | rst to out (ns) | div_delay_ps | div2 power (uW) | div10 power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1 | 1 | 50.3 | 1 | 0.93 | 523 | 91 | 133 |
| ss, 1.71 V, 125 C | 1 | 1 | 50.6 | 1 | 1.11 | 695 | 85 | 122 |
| ff, 1.89 V, -40 C | 1 | 1 | 50.2 | 1 | 0.82 | 405 | 97 | 145 |
| ss, 1.71 V, -40 C | 1 | 1 | 50.6 | 1 | 1.10 | 692 | 79 | 117 |
| ff, 1.71 V, 125 C | 1 | 1 | 50.2 | 1 | 0.90 | 485 | 85 | 128 |

With the first div10 (before the reset change) and a 5 fF capacitor in place of pfd_tdc, a copy of the bench at a 2.5 GHz input still divided correctly at ss 1.71 V 125 C, so div2 and div10 have margin over 1.5 GHz and 750 MHz.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
