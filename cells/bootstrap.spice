* Bootstrap for the sampler's NMOS gates: boot = vin + about 0.9 vdd while start is high
.subckt bootstrap vdd vss vin start boot

* START BUFFER
* Minimum inverters, PMOS twice the NMOS for about even edges: each drives only a few gates.
XMP1 startb start vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 startb start vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 starti startb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 starti startb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BOOST CAPACITOR
* 12 x 12 um, about 300 fF: ten times the 30 fF of switch gates and wiring on boot
XCB top bottom sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1

* RECHARGE TO VDD IN HOLD
* Its n-well rides on top, so the drain junction is reverse biased whenever top is above vdd.
* While tracking, top sits near vin + 0.93 vdd, so for inputs near ground the junction is
* up to 0.14 V forward (0.32 V at vin = -0.2 V, fast), too little to draw current.
XMPC vdd boot top top sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm on 300 fF: ns against ten clocks of hold
XMNB bottom startb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized as XMPC

* TRACK: BOTTOM TO VIN, TOP TO BOOT
XMNI vin boot bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vin + vdd, so about 1 kohm at most
XMPT boot gate top top sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only 30 fF of switch gates to charge through it

* GATE OF THE PASS PMOS
* Pulled to the bottom plate while tracking, so its Vsg is vdd and never vin + vdd.
XMPG gate starti vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: drives the one gate of XMPT
XMNG gate starti bottom vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DISCHARGE IN HOLD
* Two in series with the upper gate at vdd, so neither sees more than vdd.
XMND1 boot vdd mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice minimum, two in series: about 0.1 ns on the 30 fF of gates
XMND2 mid startb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
