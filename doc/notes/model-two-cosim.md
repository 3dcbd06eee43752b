# Two cosimulation instances in one deck

A second Icarus instance in the same ngspice process is refused with "This VVP simulation has already run and can not be reused", because libvvp holds one simulation a process. An Icarus instance next to a Verilator instance crashed ngspice (exit 139) while both used the default irreversible value of 1, with a warning about a duplicate value in cm_irreversible().

The controller therefore runs under Icarus and the timing model under Verilator (ngspice vlnggen with --timing), and each d_cosim model gets its own irreversible value (1 and 2). The deck then runs both without error.
