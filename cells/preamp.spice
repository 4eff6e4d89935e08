.subckt preamp vdd vss inp inn vbp outp outn
* INPUT PAIR AND TAIL
* The pair already runs below threshold, where its gm/Id stays near 14/V. It is made
* long rather than wide, which keeps drain junction off the outputs and raises gm/gds.
XT vs vbp vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=4 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96 $ 22 bias units: 25 uA at typical, Vdsat 0.19 V at slow
XPA outn inp vs nw sky130_fd_pr__pfet_01v8 W=30 L=0.24 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 7.2 um2: about 3 mV offset sigma, a sixth of the trim range; half the Cgs that couples vs into the floating inputs
XPB outp inn vs nw sky130_fd_pr__pfet_01v8 W=30 L=0.24 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ matched to XPA
XRA outn vss vss sky130_fd_pr__res_high_po W=0.5 L=72 $ 49 kohm: output common mode 0.45 to 0.8 V over corners
XRB outp vss vss sky130_fd_pr__res_high_po W=0.5 L=72 $ width of XRS in the bias, so that the common mode tracks the process
XCA outn vss sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 $ 12 fF band limit: 191 uV of noise at tt, pole 1.42 ns at slow and 85 C
XCB outp vss sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1

* WELL BIAS
* The pair well sits one diode drop below vs, about 0.57 V at slow and
* 0.27 V at fast, so the headroom gain is largest where the tail needs it.
XWM wb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.37 uA from the bias line at typical
XWD wb wb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWN nw wb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ over ten times the well junction current at 85 C
XWP nw nw vs nw sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide so its drop stays a few hundred mV
XWC nw vs sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 $ 1 pF: the well follows vs through a full-scale step in place of relaxing through the sink for tens of ns

* BIAS LINE DECOUPLING
* A full-scale MSB step moves vs by about 0.4 V, and XT, close to triode at 1.62 V and
* -40 C, couples it into vbp, which the bias restores only over a microsecond. Held to
* the tail's source, vbp moves a fifth as far, and the tail current with it.
XCD vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=600 L=2 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 $ 8 pF: kick 0.9 mV in place of 4.6; start-up still under 7 us
.ends preamp
