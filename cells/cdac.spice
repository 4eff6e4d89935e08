* Split array, drawn: units, bridge, plate switches, samplers and the y switch
.subckt cdac vdd vss vin vref boot track
+ startb8 startb7 startb6 startb5 startb4 startbx
+ ref8 ref7 ref6 ref5 ref4 refx ref3 ref2 ref1 ref0
+ low8 low7 low6 low5 low4 lowx low3 low2 low1 low0 vx y

* SAMPLERS
* W = units/4: 250 ohm on 16 units at slow, so every slice has the same RC of about 80 ps.
* The lvt NMOS is bootstrapped and the PMOS covers the top of the range. Only the MSB
* section and the extra unit sample, so the LSB slices have none.
XMNS8 vin boot p8 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS8 vin startb8 p8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS7 vin boot p7 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS7 vin startb7 p7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS6 vin boot p6 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS6 vin startb6 p6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS5 vin boot p5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPS5 vin startb5 p5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNS4 vin boot p4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS4 vin startb4 p4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSx vin boot px vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSx vin startbx px vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PLATE SWITCHES
* W = units/4 to vref and units/16 to ground: the MSB step settles in under 2 ns at slow.
* The vref PMOS has its well on vref, not vdd: at ss and -40 C its body effect left only
* 0.2 V of overdrive, and the plate settled to 10 % in 12 ns.
XMPR8 vref ref8 p8 vref sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR8 p8 low8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR7 vref ref7 p7 vref sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR7 p7 low7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPR6 vref ref6 p6 vref sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR6 p6 low6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR5 vref ref5 p5 vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR5 p5 low5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR4 vref ref4 p4 vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR4 p4 low4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRx vref refx px vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRx px lowx vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR3 vref ref3 p3 vref sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR3 p3 low3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPR2 vref ref2 p2 vref sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 p2 low2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1 vref ref1 p1 vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNR1 p1 low1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR0 vref ref0 p0 vref sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR0 p0 low0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Y SWITCH
* y sits at ground while tracking, so a minimum NMOS with the full vdd on its gate is ample
* for 0.35 pF. It is drawn here so that y never leaves the cell.
XMY y track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BRIDGE
* Cb + Cxy = (16 Cu + Cpy) / 15 with Cu = 19.85 fF (3 x 3 um) and the extracted Cpy = 31.3 fF
* and Cxy = 1.23 fF gives Cb = 22.0 fF, W/L 3/3.34. Cpy holds the 1.39 fF that the extraction
* puts between each LSB unit's plates beside its MIM. L is 3.37: the 0.2 fF more makes the
* LSB section about 0.12 LSB heavier, which centres the carries of bits 5 to 8 between the
* fast corner's bit-7 carry (+0.2 LSB) and the slow corner's bit-5 and bit-8 carries. The
* bottom plate faces vx.
XCb y vx sky130_fd_pr__cap_mim_m3_1 W=3 L=3.37 MF=1

* UNIT CAPACITORS
* 3 x 3 um MIM, 19.85 fF each, one instance a unit, top plate first
XC8_1 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_2 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_3 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_4 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_5 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_6 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_7 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_8 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_9 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_10 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_11 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_12 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_13 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_14 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_15 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC8_16 vx p8 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_1 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_2 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_3 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_4 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_5 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_6 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_7 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC7_8 vx p7 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC6_1 vx p6 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC6_2 vx p6 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC6_3 vx p6 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC6_4 vx p6 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC5_1 vx p5 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC5_2 vx p5 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC4_1 vx p4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XCx_1 vx px sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_1 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_2 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_3 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_4 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_5 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_6 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_7 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC3_8 y p3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC2_1 y p2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC2_2 y p2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC2_3 y p2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC2_4 y p2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC1_1 y p1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC1_2 y p1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XC0_1 y p0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XCd_1 y vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
.ends
