# Timing library built twice at once

Two model runs started side by side on a fresh parameter set both found no Verilator library for it, and both built it in the same folder. One of them failed with "Can't write file: telsil_timing_obj_dir/Vlng__Syms__Slow.cpp" while the other removed and refilled the folder.

The model bench now builds the OSDI files and the timing library once, after the fit and before any run starts, so the runs side by side only read the cached library.
