# A cosimulation library that does not load

A model deck whose d_cosim instance names a library that cannot be opened still runs to its end, and ngspice exits 0. A development run gave the timing model's library by a path relative to the wrong folder. ngspice printed "Cannot open shared library" and "d_cosim failed to load simulation binary", and the controller read the timing model's outputs as held low: its TDC read -1 from the third reference edge, where the same deck with the library read +17. run_deck looked only for lines that begin with Error, so it took that run as good.

run_deck now fails a deck whose log says that a d_cosim library failed to load. The bench builds every library path from the run folder's absolute path, so no bench run was affected.
