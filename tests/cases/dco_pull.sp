Pull of isolated pulses on a free-running model DCO
.control
pre_osdi dco_phase.osdi
.endc

* CODES AT THE REFERENCE
Vband4 band4 0 1
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vfine6 fine6 0 1
Vfine5 fine5 0 0
Vfine4 fine4 0 0
Vfine3 fine3 0 0
Vfine2 fine2 0 0
Vfine1 fine1 0 0
Vfine0 fine0 0 0

* PULSES
* each centre lands on a chosen offset of the ring as pulled by the pulses before it
Vinj inj 0 pwl(0 0
+ 9705.0p 0 9715.0p 1 9825.0p 1 9835.0p 0
+ 39730.3p 0 39740.3p 1 39850.3p 1 39860.3p 0
+ 69767.0p 0 69777.0p 1 69887.0p 1 69897.0p 0
+ 99797.0p 0 99807.0p 1 99917.0p 1 99927.0p 0
+ 129795.0p 0 129805.0p 1 129915.0p 1 129925.0p 0
+ 159827.3p 0 159837.3p 1 159947.3p 1 159957.3p 0
+ 189966.3p 0 189976.3p 1 190086.3p 1 190096.3p 0
+ 220251.1p 0 220261.1p 1 220371.1p 1 220381.1p 0
+ 250435.1p 0 250445.1p 1 250555.1p 1 250565.1p 0)

* DCO
Ndco band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj pull out offset dco_model
.model dco_model dco_phase f0=1e9 band_ref=16 fine_ref=64 kband=12e6 kdco=1e6 fine_sign=1 zero_phase=0.25
+ pulse_width=120p phase0=0 vdd=1.8 edge_step=3.5p

* pull table, 1 V stands for 1 ps
Bpull pull 0 V = pwl(V(offset), -500, 40, -350, 150, -150, 110, 0, 15, 100, -45, 300, -130, 500, -40)

.option method=trap reltol=1e-4 trtol=3
.control
tran 100p 265n 0 100p uic
wrdata pull.txt v(out) v(inj) v(offset)
.endc
.end
