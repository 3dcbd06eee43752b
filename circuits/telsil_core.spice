.subckt telsil_core vdd vss en dco_en ref div_rst
+ band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dll_coarse3 dll_coarse2 dll_coarse1 dll_coarse0
+ dll_fine7 dll_fine6 dll_fine5 dll_fine4 dll_fine3 dll_fine2 dll_fine1 dll_fine0
+ mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ clk_out div therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 lead early guard state4 state3 state2 state1 state0

* BIAS
Xbias vdd vss en nbias pbias bias

* OSCILLATOR AND OUTPUT
Xdco vdd vss pbias dco_en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj ring dco
Xbuf vdd vss ring clk_out clkbuf

* FEEDBACK DIVIDER AND DETECTOR
Xdiv2 vdd vss ring half half_b div2
Xdiv10 vdd vss half div_rst div state4 state3 state2 state1 state0 div10
Xpfd vdd vss ref div therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 lead pfd_tdc

* INJECTION PATH
Xdll vdd vss nbias ref dll_coarse3 dll_coarse2 dll_coarse1 dll_coarse0 dll_fine7 dll_fine6 dll_fine5 dll_fine4 dll_fine3 dll_fine2 dll_fine1 dll_fine0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 early guard delay_line
Xsel vdd vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0 sel phase_select
Xpulse vdd vss en sel trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 inj pulse_gen
.ends telsil_core
