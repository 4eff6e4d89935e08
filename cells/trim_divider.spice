* Trim taps t1 and t2 about 42 mV apart around Vcom, from a string of their own
.subckt trim_divider vref vss t1 t2

* STRING
* 0.94 uA: 614 kohm, 44.5 kohm, 614 kohm of the 2 kohm/sq poly. Nothing but the trim
* array loads it. The middle length keeps the tap spacing of the 10 uA string, whose
* 4.2 kohm had been scaled to 0.6 mV of step at tt from a run of six samples.
* Each outer arm is five 58 um segments, as a meander is drawn. Drawn as one 290 um
* device, ngspice settled the front end's operating point at slow, sample 6, 1.98 V and
* 85 C on a false solution with t1 at -14 V.
XR1A vref r1a vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR1B r1a r1b vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR1C r1b r1c vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR1D r1c r1d vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR1E r1d t2 vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR2 t2 t1 vss sky130_fd_pr__res_xhigh_po W=1 L=21 mult=1
XR3A t1 r3a vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR3B r3a r3b vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR3C r3b r3c vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR3D r3c r3d vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1
XR3E r3d vss vss sky130_fd_pr__res_xhigh_po W=1 L=58 mult=1

* DECOUPLING
* 5 pF a tap: a full-code step moves a tap by under 2.5 mV.
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
.ends
