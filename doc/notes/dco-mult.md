# Mismatch of parallel groups

## Cause

dco and pulse_gen place their parallel groups with `m` alone: the band capacitors (m=1 to 16), the fine bank's gate loads (m=2 to 22) and pulse_gen's trim units (m=2 to 8). The kit's mismatch terms divide each device's spread by sqrt(l*w*mult) inside the device subcircuit and never see the instance multiplier, so every group drew the spread of a single unit. A group of 16 band capacitors had four times the spread of its real area.

## Fix

Each instance with `m` now carries `mult` with the same count. In the combined models that signoff loads, both the FETs and cap_mim_m3_1 read `mult` (the older per-device MIM model reads `mf` instead). Nominal runs do not change, since mismatch is off outside the sampled rows.
