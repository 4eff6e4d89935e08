.subckt bias vdd vss vbp
* CORE
XP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 4/4 out of weak inversion: the tail copies it within 4 % (one sigma) in place of 13 %
XP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XP1, fingers as wide as the preamp tail's
XN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 4/4: moderate inversion at 1.2 uA, same area as before for K
XN2A vbp vbn vs vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of XN1 give K = 4
XN2B vbp vbn vs vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2C vbp vbn vs vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2D vbp vbn vs vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS vs vss vss sky130_fd_pr__res_high_po W=0.5 L=74.5 $ 50 kohm sets 1.2 uA a branch at typical

* START-UP
* The sense device is low-threshold because at ss and -40 C a standard NMOS
* stays off at the operating vbn and the kick never releases.
XSP1 sp1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four in series: 0.09 to 0.27 uA pull-up, under a quarter of the branch
XSP2 sp2 vss sp1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 sp3 vss sp2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP4 st vss sp3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN st vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks far more than the pull-up once vbn is up
XSK vbp st vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp down until the loop carries current
.ends bias
