* PULSE_GEN TRIM STAGE
* Two inverters; the second drives binary groups of switched unit loads (bit7 x8 down to bit4 x1,
* and one fine unit). Each unit is a transmission gate into an nfet and a pfet gate capacitor, so
* the load follows both edges rail to rail and the rising and falling delays shift alike. The node
* idles low, so every switched capacitor starts each edge fully discharged.
.subckt pulse_gen_stage vdd vss in out bit7 bit6 bit5 bit4 fine bit7_n bit6_n bit5_n bit4_n fine_n
* input inverter, light load on the previous stage
XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* load driver pfet, width sets the unit step of the rising edge
XM3 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* nfet narrowed to 0.85 um so the falling edge slows as much as the rising one
XM4 out mid vss vss sky130_fd_pr__nfet_01v8 W=0.85 L=0.15 AD=0.2465 AS=0.2465 PD=2.28 PS=2.28

* bit7 group, eight units
* minimum switches and capacitors; m keeps the groups exact multiples of one unit
XM5 out bit7 load7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8
XM6 out bit7_n load7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8
XM7 vss load7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8
XM8 vdd load7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=8 mult=8

* bit6 group, four units
* same unit as bit7
XM9 out bit6 load6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4
XM10 out bit6_n load6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4
XM11 vss load6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4
XM12 vdd load6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=4 mult=4

* bit5 group, two units
* same unit as bit7
XM13 out bit5 load5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
XM14 out bit5_n load5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
XM15 vss load5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2
XM16 vdd load5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=2 mult=2

* bit4 unit
* same unit as bit7
XM17 out bit4 load4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM18 out bit4_n load4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM19 vss load4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM20 vdd load4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* fine unit, one of bit3 to bit0 or a dummy
* same unit as bit7
XM21 out fine loadf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM22 out fine_n loadf vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM23 vss loadf vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM24 vdd loadf vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* wire
Cw1 out vss 1f
.ends pulse_gen_stage

.subckt pulse_gen vdd vss en sel trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 inj
* TRIM BUFFERS
* minimum input inverter, the code is static between calibration steps
XM1 trim7_n trim7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM2 trim7_n trim7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* second inverter sized for 128 unit gates, so chain edges don't bounce the line
XM3 trim7_p trim7_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM4 trim7_p trim7_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* same input inverter as trim7
XM5 trim6_n trim6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM6 trim6_n trim6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* second inverter at half of trim7, for 64 unit gates
XM7 trim6_p trim6_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM8 trim6_p trim6_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* same input inverter as trim7
XM9 trim5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM10 trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* second inverter at a quarter of trim7, for 32 unit gates
XM11 trim5_p trim5_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM12 trim5_p trim5_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* minimum inverters, 16 unit gates or fewer
XM13 trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM14 trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM15 trim4_p trim4_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM16 trim4_p trim4_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum inverters, 16 unit gates or fewer
XM17 trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM18 trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM19 trim3_p trim3_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM20 trim3_p trim3_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum inverters, 16 unit gates or fewer
XM21 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM22 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM23 trim2_p trim2_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM24 trim2_p trim2_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum inverters, 16 unit gates or fewer
XM25 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM26 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM27 trim1_p trim1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM28 trim1_p trim1_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* minimum inverters, 16 unit gates or fewer
XM29 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM30 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM31 trim0_p trim0_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM32 trim0_p trim0_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* INPUT BUFFER
* small first inverter to keep the load on sel light
XM33 sel_n sel vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM34 sel_n sel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* near a stage driver, so stage 0 sees an edge like the others
XM35 chain0 sel_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM36 chain0 sel_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* TRIM CHAIN
* Bits 7 to 4 load every stage; bit3 takes the fine unit of stages 0 to 7, bit2 stages 8 to 11,
* bit1 stages 12 and 13, bit0 stage 14. Stage 15 carries a dummy fine unit held off, so all stages
* see the same load.
X0 vdd vss chain0 chain1 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X1 vdd vss chain1 chain2 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X2 vdd vss chain2 chain3 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X3 vdd vss chain3 chain4 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X4 vdd vss chain4 chain5 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X5 vdd vss chain5 chain6 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X6 vdd vss chain6 chain7 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X7 vdd vss chain7 chain8 trim7_p trim6_p trim5_p trim4_p trim3_p trim7_n trim6_n trim5_n trim4_n trim3_n pulse_gen_stage
X8 vdd vss chain8 chain9 trim7_p trim6_p trim5_p trim4_p trim2_p trim7_n trim6_n trim5_n trim4_n trim2_n pulse_gen_stage
X9 vdd vss chain9 chain10 trim7_p trim6_p trim5_p trim4_p trim2_p trim7_n trim6_n trim5_n trim4_n trim2_n pulse_gen_stage
X10 vdd vss chain10 chain11 trim7_p trim6_p trim5_p trim4_p trim2_p trim7_n trim6_n trim5_n trim4_n trim2_n pulse_gen_stage
X11 vdd vss chain11 chain12 trim7_p trim6_p trim5_p trim4_p trim2_p trim7_n trim6_n trim5_n trim4_n trim2_n pulse_gen_stage
X12 vdd vss chain12 chain13 trim7_p trim6_p trim5_p trim4_p trim1_p trim7_n trim6_n trim5_n trim4_n trim1_n pulse_gen_stage
X13 vdd vss chain13 chain14 trim7_p trim6_p trim5_p trim4_p trim1_p trim7_n trim6_n trim5_n trim4_n trim1_n pulse_gen_stage
X14 vdd vss chain14 chain15 trim7_p trim6_p trim5_p trim4_p trim0_p trim7_n trim6_n trim5_n trim4_n trim0_n pulse_gen_stage
X15 vdd vss chain15 delayed trim7_p trim6_p trim5_p trim4_p vss trim7_n trim6_n trim5_n trim4_n vdd pulse_gen_stage

* PULSE FORMER
* sharpen the loaded chain output
XM37 delayed_n delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM38 delayed_n delayed vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* prompt input of the gate
XM39 prompt delayed_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM40 prompt delayed_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* RC delay sets the width
* The width comes from a poly resistor into an nfet gate capacitor rather than from gate delays. In a
* scratch comparison over the five conditions this delay spread 1.44 to 1, against 2.4 to 1 for an
* inverter chain, and the width window allows 1.5 to 1.
* resistor length and capacitor area trimmed to centre the width between the corners
XR1 delayed_n slow vss sky130_fd_pr__res_high_po W=0.35 L=3
XM41 vss slow vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=1 AD=0.522 AS=0.522 PD=4.18 PS=4.18
* restoring inverters, same size as the prompt path
XM42 slow_n slow vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM43 slow_n slow vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM44 late slow_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM45 late slow_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* gate: prompt AND late AND en
* stack at 1.5 um
XM46 gate prompt vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM47 gate late vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM48 gate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM49 gate prompt stack1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XM50 stack1 late stack2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58
XM51 stack2 en vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58

* OUTPUT DRIVER
* drives the dco injection switch gate
XM52 inj gate vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM53 inj gate vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 AD=0.435 AS=0.435 PD=3.58 PS=3.58

* wire
Cw1 delayed vss 1f
* wire
Cw2 inj vss 2f
.ends pulse_gen
