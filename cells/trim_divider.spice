* Trim taps t1 and t2 about 42 mV apart around Vcom, from a string of their own
.subckt trim_divider vref vss t1 t2

* STRING
* 10 uA: 58 kohm, 4.2 kohm, 58 kohm. Nothing but the trim array loads it.
* The middle length sets the trim step: 10.6 um gave 0.547 mV at tt (mean of six
* samples), so it was scaled by the wanted 0.6 mV over that.
XR1 vref t2 vss sky130_fd_pr__res_high_po W=1 L=178 mult=1
XR2 t2 t1 vss sky130_fd_pr__res_high_po W=1 L=11.8 mult=1
XR3 t1 vss vss sky130_fd_pr__res_high_po W=1 L=178 mult=1

* DECOUPLING
* 5 pF a tap: a full-code step moves a tap by under 2.5 mV.
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
.ends
