# Cold-start divider losing clocks

The model's cold-start divider put the whole divider delay inside its flops. div2 had a clock delay of 1 ps and the five Johnson flops of div10 a clock delay of divider_delay less 1 ps. An XSPICE flop adds its rise_delay or fall_delay to clk_delay, and both default to 1 ns, so div2 switched 1001 ps after its clock and each Johnson flop divider_delay plus 999 ps after its clock. The divider output came 2 ns later than the fitted delay. Each Johnson flop samples the previous flop's output, so once a flop's delay passed the div2 period the chain lost every other clock. Clocked at 1.2 GHz with a 908 ps delay, the divider gave 13 edges where 25 were due, a division by 40. At ff the band search then read slow at every step, and no cold start locked.

The flops now set all their delays to 1 ps. XSPICE takes no delay under 1 ps, so each flop switches 2 ps after its clock. The Johnson flops shift each other's fast outputs, and the divider output and the state copies are buffers that carry the rest of the delay, so div_d still rises divider_delay after the DCO edge and the state copies 1 ps later. The same bench then gave one divider period per 20 clocks, each edge 908 ps after a clock edge, and the Johnson state bits two clocks apart. d_fdiv, used in runs that start in lock, already kept its delay on the output and gave the same count. tests/test_model_divider.py covers all three. A cold start from start phase 0 at the placeholder parameters with a 907 ps divider delay then found band 16 and locked at 19.2 us.
