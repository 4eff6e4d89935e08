* Trim taps t1 and t2 about 42 mV apart around Vcom, from a string of their own
.subckt trim_divider vref vss t1 t2

* STRING
* 0.95 uA: 611 kohm, 44 kohm, 611 kohm of high_po at W 0.35 um, about 1 kohm/um. Nothing
* but the trim array loads it. The middle keeps the tap spacing of the 10 uA string, whose
* 4.2 kohm had been scaled to 0.6 mV of step at tt from a run of six samples.
* xhigh_po, at a third of the length, left ngspice's operating point on false solutions
* (t1 at -14 V at slow, 1.98 V and 85 C) and overflowed its body expression.
XR1A vref r1a vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR1B r1a r1b vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR1C r1b r1c vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR1D r1c r1d vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR1E r1d t2 vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR2 t2 t1 vss sky130_fd_pr__res_high_po W=0.35 L=44 mult=1
XR3A t1 r3a vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR3B r3a r3b vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR3C r3b r3c vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR3D r3c r3d vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1
XR3E r3d vss vss sky130_fd_pr__res_high_po W=0.35 L=122 mult=1

* DECOUPLING
* 5 pF a tap: a full-code step moves a tap by under 2.5 mV.
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
.ends
