# phase_select: stack position in the OR tree

## Cause
The first OR tree used plain NAND2, NOR2 and NAND3 stacks. sel rises through parallel devices only, yet the window that entered the stacked side also had to charge or discharge the stack's inner node, so the ten paths spread by 58 ps against the 8 ps budget (pulse bench, tt). Pairs and quads each showed a step near 15 to 20 ps between their two inputs.

## Fix
Every stacked gate in the tree is split into copies with the inputs in each order (two halves for the 2-input gates, three rotations for the output NAND3), so each window sees the same inner nodes.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
