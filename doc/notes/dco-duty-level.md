# Output duty level

## Cause

The output bench timed both edges of clk_out where they crossed 0.9 V at every condition. At 1.71 V and 1.89 V that level sits 45 mV off the middle of the swing, so the finite edge rate moved the high time by a few picoseconds. The independent bench of the design review ("Review of the first landing", minor findings) read ss 0.45 point higher and ff 0.46 point lower at half supply.

## Fix

The bench now takes half of the corner's own supply, v(vdd)/2, as its level, and it prints no duty if any edge is missing. The code moved to band 10, fine 62, which is again near 1.000 GHz at tt after the injection switch change of the late-pull fix. The output bench gave these results at half supply:

| Condition | Duty | clk_out |
|---|---|---|
| tt | 50.42% | 1.001 GHz |
| ss | 50.95% | 0.779 GHz |
| ff | 50.37% | 1.316 GHz |
| ss, -40 C | 48.64% | 0.814 GHz |
| ff, 1.71 V, 125 C | 51.74% | 0.973 GHz |

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), from `signoff sim signoff/telsil.toml output --corner tt,ss,ff --samples 0`.
