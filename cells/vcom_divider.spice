* Vcom = vref / 2 from a poly string
.subckt vcom_divider vref vss vcom

* STRING
* W/L 0.35/106 of high_po: 106 kohm each, 5.7 uA from vref
XR1 vref vcom vss sky130_fd_pr__res_high_po W=0.35 L=106 mult=1
XR2 vcom vss vss sky130_fd_pr__res_high_po W=0.35 L=106 mult=1

* DECOUPLING
* 16 pF: with the string's 53 kohm the last frame's kick decays over 0.85 us, so the
* capacitor is doubled to keep what is left of it at the next sampling instant.
XC1 vcom vss sky130_fd_pr__cap_mim_m3_1 W=90 L=90 MF=1
.ends
