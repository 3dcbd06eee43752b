* PFD and thermometer TDC for telsil

* Positive-edge master-slave flip-flop with an asynchronous clear
.subckt pfd_tdc_flop vdd vss d clkp clkn rst rstb q qb

* MASTER
* minimum transmission gate, open while clk is low
XM1 d clkn master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum transmission gate, open while clk is low
XM2 d clkp master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* pull-ups matched to the series pull-downs, so rising and falling data see the same setup
XM3 masterb rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* pull-ups matched to the series pull-downs
XM4 masterb master vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* series pull-downs at twice minimum to balance the NAND edges
XM5 masterb master mfoot vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series pull-downs at twice minimum to balance the NAND edges
XM6 mfoot rstb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* keeper inverter, minimum pull-down
XM7 mkeep masterb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* keeper inverter balanced for equal setup on both data edges
XM8 mkeep masterb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* minimum keeper gate, closed while clk is high
XM9 mkeep clkp master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum keeper gate, closed while clk is high
XM10 mkeep clkn master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* SLAVE
* minimum transmission gate, open while clk is high
XM11 masterb clkp slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum transmission gate, open while clk is high
XM12 masterb clkn slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* series pull-ups at four times minimum, q drives its keeper and one buffer
XM13 stop rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* series pull-ups at four times minimum, q drives its keeper and one buffer
XM14 q slave stop vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* minimum pull-down
XM15 q slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum pull-down
XM16 q rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* keeper inverter, also the qb output
XM17 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* keeper inverter, also the qb output
XM18 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* minimum keeper gate, closed while clk is low
XM19 qb clkn slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum keeper gate, closed while clk is low
XM20 qb clkp slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* wire
Cw1 q vss 1f
.ends pfd_tdc_flop

* Inverter with its widths and length set by each instance
.subckt pfd_tdc_inverter vdd vss a y wn=0.42 wp=0.84 l=0.15
* width set by each instance
XM1 y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} AD={wn*0.29} AS={wn*0.29} PD={2*(wn+0.29)} PS={2*(wn+0.29)}
* width set by each instance
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} AD={wp*0.29} AS={wp*0.29} PD={2*(wp+0.29)} PS={2*(wp+0.29)}
.ends pfd_tdc_inverter

* Two-input NAND
.subckt pfd_tdc_nand vdd vss a b y
* minimum pull-up
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* minimum pull-up
XM2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series pair at twice minimum
XM3 y a foot vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* series pair at twice minimum
XM4 foot b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends pfd_tdc_nand

* Two-input NOR
.subckt pfd_tdc_nor vdd vss a b y
* series pair at four times minimum
XM1 top a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* series pair at four times minimum
XM2 y b top vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* minimum pull-down
XM3 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum pull-down
XM4 y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends pfd_tdc_nor

* Arbiter, q = 1 when a rose first
.subckt pfd_tdc_arbiter vdd vss a b q

* INPUT BUFFERS
* identical on both sides, so neither input is favoured
Xa1 vdd vss a an pfd_tdc_inverter wn=0.42 wp=0.84
* identical on both sides, so neither input is favoured
Xa2 vdd vss an abuf pfd_tdc_inverter wn=1 wp=2
* identical on both sides, so neither input is favoured
Xb1 vdd vss b bn pfd_tdc_inverter wn=0.42 wp=0.84
* identical on both sides, so neither input is favoured
Xb2 vdd vss bn bbuf pfd_tdc_inverter wn=1 wp=2

* LATCH
Xlatcha vdd vss abuf latchb latcha pfd_tdc_nand
Xlatchb vdd vss bbuf latcha latchb pfd_tdc_nand

* OUTPUT STAGE
* equal loads on both latch nodes
Xqa vdd vss latcha q pfd_tdc_inverter wn=0.42 wp=0.84
* dummy that matches the load of Xqa
Xqb vdd vss latchb spare pfd_tdc_inverter wn=0.42 wp=0.84

* wire
Cw1 latcha vss 1f
* wire
Cw2 latchb vss 1f
.ends pfd_tdc_arbiter

.subckt pfd_tdc vdd vss ref div therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 lead

* INPUT BUFFERS
* same load on ref and div as the arbiter inputs
Xref1 vdd vss ref refn pfd_tdc_inverter wn=0.42 wp=0.84
* drives both clock phases of one flop
Xref2 vdd vss refn refp pfd_tdc_inverter wn=1 wp=2
* same load on ref and div as the arbiter inputs
Xdiv1 vdd vss div divn pfd_tdc_inverter wn=0.42 wp=0.84
* drives both clock phases of one flop
Xdiv2 vdd vss divn divp pfd_tdc_inverter wn=1 wp=2

* PHASE DETECTOR
Xup vdd vss vdd refp refn reset resetb up upb pfd_tdc_flop
Xdown vdd vss vdd divp divn reset resetb down downb pfd_tdc_flop
Xfirst vdd vss upb downb first pfd_tdc_nand
Xsecond vdd vss upb downb second pfd_tdc_nor

* RESET DELAY
* long channels, so second stays high long enough to clock the samplers
Xdelay1 vdd vss second delay1 pfd_tdc_inverter wn=0.42 wp=0.84 l=0.5
* long channels
Xdelay2 vdd vss delay1 delay2 pfd_tdc_inverter wn=0.42 wp=0.84 l=0.5
* drives the clear of two flops and the lead sampler clock
Xdelay3 vdd vss delay2 resetb pfd_tdc_inverter wn=0.42 wp=0.84
* drives the clear of two flops and the lead sampler clock
Xdelay4 vdd vss resetb reset pfd_tdc_inverter wn=0.84 wp=1.68

* CHAIN START
* Two more stages than the sampler clock path, sized so that the first
* code step comes at about one LSB of skew.
Xstart1 vdd vss first start1 pfd_tdc_inverter wn=0.42 wp=0.84
* same size as Xsample2 but lightly loaded
Xstart2 vdd vss start1 start2 pfd_tdc_inverter wn=1 wp=2
* offset stage, minimum size
Xstart3 vdd vss start2 start3 pfd_tdc_inverter wn=0.42 wp=0.84
* offset stage, minimum size into the first tap
Xstart4 vdd vss start3 start pfd_tdc_inverter wn=0.42 wp=0.84

* DELAY CHAIN
* each stage is one LSB, sized for 36 ps at tt into the next stage and a sampler
Xtap0 vdd vss start tap0 pfd_tdc_inverter wn=1 wp=2
* each stage is one LSB
Xtap1 vdd vss tap0 tap1 pfd_tdc_inverter wn=1 wp=2
* each stage is one LSB
Xtap2 vdd vss tap1 tap2 pfd_tdc_inverter wn=1 wp=2
* each stage is one LSB
Xtap3 vdd vss tap2 tap3 pfd_tdc_inverter wn=1 wp=2
* each stage is one LSB
Xtap4 vdd vss tap3 tap4 pfd_tdc_inverter wn=1 wp=2
* each stage is one LSB
Xtap5 vdd vss tap4 tap5 pfd_tdc_inverter wn=1 wp=2
* each stage is one LSB
Xtap6 vdd vss tap5 tap6 pfd_tdc_inverter wn=1 wp=2
* each stage is one LSB
Xtap7 vdd vss tap6 tap7 pfd_tdc_inverter wn=1 wp=2
* dummy so the last stage sees the same load as the others
Xtap8 vdd vss tap7 spare pfd_tdc_inverter wn=1 wp=2

* SAMPLER CLOCK
* The samplers take falling data through the nfet and rising data through the pfet
* of their input gate, so both clock phases must switch together or odd and even
* taps are sampled at different times. The inverting phase goes through an always-on
* gate standing in for the first inverter of the true phase.
* small first stage, matched in delay by the gate below
Xsample1 vdd vss second samplemid pfd_tdc_inverter wn=0.42 wp=0.84
* eight flops on each phase
Xsample2 vdd vss samplemid samplep pfd_tdc_inverter wn=1 wp=2
* always-on gate, sized for the delay of Xsample1
XM1 second vdd samplegate vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* always-on gate, sized for the delay of Xsample1
XM2 second vss samplegate vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* eight flops on each phase, wider than Xsample2 to make up for the slower gate
Xsample3 vdd vss samplegate samplen pfd_tdc_inverter wn=1.5 wp=3

* SAMPLERS
Xflop0 vdd vss tap0 samplep samplen vss vdd sampled0 sampledb0 pfd_tdc_flop
Xflop1 vdd vss tap1 samplep samplen vss vdd sampled1 sampledb1 pfd_tdc_flop
Xflop2 vdd vss tap2 samplep samplen vss vdd sampled2 sampledb2 pfd_tdc_flop
Xflop3 vdd vss tap3 samplep samplen vss vdd sampled3 sampledb3 pfd_tdc_flop
Xflop4 vdd vss tap4 samplep samplen vss vdd sampled4 sampledb4 pfd_tdc_flop
Xflop5 vdd vss tap5 samplep samplen vss vdd sampled5 sampledb5 pfd_tdc_flop
Xflop6 vdd vss tap6 samplep samplen vss vdd sampled6 sampledb6 pfd_tdc_flop
Xflop7 vdd vss tap7 samplep samplen vss vdd sampled7 sampledb7 pfd_tdc_flop

* THERMOMETER OUTPUTS
* even taps fall when reached, so they read q, odd taps read qb
* each drives a logic register input and its wire
Xtherm0 vdd vss sampled0 therm0 pfd_tdc_inverter wn=0.42 wp=0.84
* each drives a logic register input and its wire
Xtherm1 vdd vss sampledb1 therm1 pfd_tdc_inverter wn=0.42 wp=0.84
* each drives a logic register input and its wire
Xtherm2 vdd vss sampled2 therm2 pfd_tdc_inverter wn=0.42 wp=0.84
* each drives a logic register input and its wire
Xtherm3 vdd vss sampledb3 therm3 pfd_tdc_inverter wn=0.42 wp=0.84
* each drives a logic register input and its wire
Xtherm4 vdd vss sampled4 therm4 pfd_tdc_inverter wn=0.42 wp=0.84
* each drives a logic register input and its wire
Xtherm5 vdd vss sampledb5 therm5 pfd_tdc_inverter wn=0.42 wp=0.84
* each drives a logic register input and its wire
Xtherm6 vdd vss sampled6 therm6 pfd_tdc_inverter wn=0.42 wp=0.84
* each drives a logic register input and its wire
Xtherm7 vdd vss sampledb7 therm7 pfd_tdc_inverter wn=0.42 wp=0.84

* LEAD
Xarbiter vdd vss ref div decision pfd_tdc_arbiter
* The decision is sampled on the reset edge, a few hundred ps after the
* later input, to give the latch time to resolve near zero skew.
Xleadn vdd vss reset leadclkn pfd_tdc_inverter wn=0.42 wp=0.84
* one flop on each phase
Xleadp vdd vss leadclkn leadclkp pfd_tdc_inverter wn=0.42 wp=0.84
Xleadflop vdd vss decision leadclkp leadclkn vss vdd leadq leadqb pfd_tdc_flop
* drives a logic register input and its wire
Xlead vdd vss leadqb lead pfd_tdc_inverter wn=0.42 wp=0.84

* wire
Cw1 first vss 2f
* wire
Cw2 second vss 2f
* wire
Cw3 samplep vss 5f
* wire
Cw4 samplen vss 5f
* wire
Cw5 reset vss 3f
* wire
Cw6 resetb vss 3f
* one wire per tap
Cw7 tap0 vss 0.5f
* one wire per tap
Cw8 tap1 vss 0.5f
* one wire per tap
Cw9 tap2 vss 0.5f
* one wire per tap
Cw10 tap3 vss 0.5f
* one wire per tap
Cw11 tap4 vss 0.5f
* one wire per tap
Cw12 tap5 vss 0.5f
* one wire per tap
Cw13 tap6 vss 0.5f
* one wire per tap
Cw14 tap7 vss 0.5f
.ends pfd_tdc
