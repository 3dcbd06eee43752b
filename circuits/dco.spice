.subckt dco vdd vss pbias en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj out

* HEADER
* triode under pbias, about 38 mV drop at band 0 and tt (scratch sweep)
* W=200 rather than 100 buys 3% of f_high at ss
XMH vring pbias vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.15 AD=58 AS=58 PD=400.6 PS=400.6
* 1.3 pF holds vring through the ring's current peaks
XCH vring vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1

* RING
* stage a: 2x minimum L for flicker, P/N set for a 49% node duty at tt
XMPA a c vring vring sky130_fd_pr__pfet_01v8 W=46 L=0.3 AD=13.34 AS=13.34 PD=92.58 PS=92.58
XMNA a c sa vss sky130_fd_pr__nfet_01v8 W=9 L=0.3 AD=2.61 AS=2.61 PD=18.58 PS=18.58
* enable: weak pull-up holds a high when en is low; the wide foot costs little speed and loads no ring node
XMEA a en vring vring sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMFA sa en vss vss sky130_fd_pr__nfet_01v8 W=38 L=0.3 AD=11.02 AS=11.02 PD=76.58 PS=76.58
* stage b: 2x minimum L for flicker, P/N set for a 49% node duty at tt
XMPB b a vring vring sky130_fd_pr__pfet_01v8 W=46 L=0.3 AD=13.34 AS=13.34 PD=92.58 PS=92.58
XMNB b a sb vss sky130_fd_pr__nfet_01v8 W=9 L=0.3 AD=2.61 AS=2.61 PD=18.58 PS=18.58
* dummy enable pair, same stack as stage a
XMEB b vring vring vring sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMFB sb vdd vss vss sky130_fd_pr__nfet_01v8 W=38 L=0.3 AD=11.02 AS=11.02 PD=76.58 PS=76.58
* stage c: 2x minimum L for flicker, P/N set for a 49% node duty at tt
XMPC c b vring vring sky130_fd_pr__pfet_01v8 W=46 L=0.3 AD=13.34 AS=13.34 PD=92.58 PS=92.58
XMNC c b sc vss sky130_fd_pr__nfet_01v8 W=9 L=0.3 AD=2.61 AS=2.61 PD=18.58 PS=18.58
* dummy enable pair, same stack as stage a
XMEC c vring vring vring sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMFC sc vdd vss vss sky130_fd_pr__nfet_01v8 W=38 L=0.3 AD=11.02 AS=11.02 PD=76.58 PS=76.58

* INJECTION
* The c-gated series device lets the switch conduct only at the crossing where a falls, since c is
* high there and low at the other a/b crossing, which would otherwise give a second stable zero.
* width sets the early beta, held under 0.5 at the cold corners (dco bench)
XMI a inj abgate vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* The late side of the pull ends as c falls, and at 2.4 times the width of XMI this device stays on
* further into that fall. Two 2.4 um fingers share the diffusion on b, so b carries the junction of one.
XMIG abgate c b vss sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 AD=1.392 AS=0.696 PD=10.76 PS=5.38
* dummies, equal junction and gate loads on every node
XMDBC b vss bcgate vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMDBCG bcgate a c vss sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 AD=1.392 AS=0.696 PD=10.76 PS=5.38
XMDCA c vss cagate vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMDCAG cagate b a vss sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 AD=1.392 AS=0.696 PD=10.76 PS=5.38

* BAND BANK
* Switches are 0.21 um wide a unit capacitor. An off switch's junction stays in series with its
* capacitors on the ring, and at the earlier 0.42 um the bank cost 3% of f_high at ss.
* band bit 4: 16 unit capacitors a node, switch scaled with them
XCBA4 a aband4 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=16 mult=16
XMBA4 aband4 band4 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XCBB4 b bband4 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=16 mult=16
XMBB4 bband4 band4 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
XCBC4 c cband4 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=16 mult=16
XMBC4 cband4 band4 vss vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 AD=0.9744 AS=0.9744 PD=7.3 PS=7.3
* band bit 3: 8 unit capacitors a node, switch scaled with them
XCBA3 a aband3 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=8 mult=8
XMBA3 aband3 band3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XCBB3 b bband3 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=8 mult=8
XMBB3 bband3 band3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XCBC3 c cband3 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=8 mult=8
XMBC3 cband3 band3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
* band bit 2: 4 unit capacitors a node, switch scaled with them
XCBA2 a aband2 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=4 mult=4
XMBA2 aband2 band2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XCBB2 b bband2 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=4 mult=4
XMBB2 bband2 band2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XCBC2 c cband2 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=4 mult=4
XMBC2 cband2 band2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
* band bit 1: 2 unit capacitors a node, switch at minimum width
XCBA1 a aband1 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=2 mult=2
XMBA1 aband1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCBB1 b bband1 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=2 mult=2
XMBB1 bband1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCBC1 c cband1 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=2 mult=2
XMBC1 cband1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* band bit 0: 1 unit capacitor a node, switch at minimum width
XCBA0 a aband0 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=1 mult=1
XMBA0 aband0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCBB0 b bband0 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=1 mult=1
XMBB0 bband0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCBC0 c cband0 sky130_fd_pr__cap_mim_m3_1 W=1.9 L=1.9 m=1 mult=1
XMBC0 cband0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* FINE BANK
* A fine bit of 1 adds load and lowers the frequency. Each gate load is a unit with its own minimum
* switch to vss and minimum pull-up to vdd, repeated by m, so every bit weighs the same per load.
* A bit of 0 holds the load's channel node at vdd. Left floating, as in the first cut, that node
* drifted with the ring's swing and moved the frequency by up to 1.4 MHz over 200 ns after a code step.
* fine bit 6: 64 gate loads spread over the nodes
XMLA6 afine6 a afine6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=21 mult=21
XMSA6 afine6 fine6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=21 mult=21
XMUA6 afine6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=21 mult=21
XMLB6 bfine6 b bfine6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=21 mult=21
XMSB6 bfine6 fine6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=21 mult=21
XMUB6 bfine6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=21 mult=21
XMLC6 cfine6 c cfine6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=22 mult=22
XMSC6 cfine6 fine6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=22 mult=22
XMUC6 cfine6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=22 mult=22
* fine bit 5: 32 gate loads spread over the nodes
XMLA5 afine5 a afine5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=11 mult=11
XMSA5 afine5 fine5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=11 mult=11
XMUA5 afine5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=11 mult=11
XMLB5 bfine5 b bfine5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=11 mult=11
XMSB5 bfine5 fine5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=11 mult=11
XMUB5 bfine5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=11 mult=11
XMLC5 cfine5 c cfine5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=10 mult=10
XMSC5 cfine5 fine5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=10 mult=10
XMUC5 cfine5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=10 mult=10
* fine bit 4: 16 gate loads spread over the nodes
XMLA4 afine4 a afine4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5 mult=5
XMSA4 afine4 fine4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5 mult=5
XMUA4 afine4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5 mult=5
XMLB4 bfine4 b bfine4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5 mult=5
XMSB4 bfine4 fine4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5 mult=5
XMUB4 bfine4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=5 mult=5
XMLC4 cfine4 c cfine4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=6 mult=6
XMSC4 cfine4 fine4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=6 mult=6
XMUC4 cfine4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=6 mult=6
* fine bit 3: 8 gate loads spread over the nodes
XMLA3 afine3 a afine3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3
XMSA3 afine3 fine3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3
XMUA3 afine3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3
XMLB3 bfine3 b bfine3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3
XMSB3 bfine3 fine3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3
XMUB3 bfine3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=3 mult=3
XMLC3 cfine3 c cfine3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
XMSC3 cfine3 fine3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
XMUC3 cfine3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
* fine bit 2: 4 gate loads spread over the nodes
XMLA2 afine2 a afine2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMSA2 afine2 fine2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMUA2 afine2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMLB2 bfine2 b bfine2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMSB2 bfine2 fine2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMUB2 bfine2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMLC2 cfine2 c cfine2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
XMSC2 cfine2 fine2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
XMUC2 cfine2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
* fine bit 1: 2 gate loads spread over the nodes
XMLB1 bfine1 b bfine1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMSB1 bfine1 fine1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMUB1 bfine1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMLC1 cfine1 c cfine1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMSC1 cfine1 fine1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMUC1 cfine1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* fine bit 0: one gate load
XMLA0 afine0 a afine0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMSA0 afine0 fine0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMUA0 afine0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* OUTPUT BUFFER
* first inverter trips near the middle of the ring swing
XMOA1 outb a vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
XMOA2 outb a vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
* drives clkbuf and div2
XMOA3 out outb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMOA4 out outb vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 AD=1.044 AS=1.044 PD=7.78 PS=7.78
* dummy pairs, same ring load on b and c
XMOB1 bdummy b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
XMOB2 bdummy b vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
XMOB3 bspare bdummy vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMOB4 bspare bdummy vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 AD=1.044 AS=1.044 PD=7.78 PS=7.78
XMOC1 cdummy c vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
XMOC2 cdummy c vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 AD=0.348 AS=0.348 PD=2.98 PS=2.98
XMOC3 cspare cdummy vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XMOC4 cspare cdummy vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 AD=1.044 AS=1.044 PD=7.78 PS=7.78

* wire
Cwa a vss 5f
* wire
Cwb b vss 5f
* wire
Cwc c vss 5f
* wire
Cwout out vss 5f
* wire
Cwring vring vss 10f
.ends dco
