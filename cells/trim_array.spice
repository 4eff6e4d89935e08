* Sign-magnitude trim on refn: 1-2-4-8-16 units step between taps t1 and t2
.subckt trim_array vdd vss t1 t2 trim_step trim5 trim4 trim3 trim2 trim1 trim0 refn

* The step is Ct (t2 - t1) / Cr at refn. A positive code (trim5 low) moves its plates from
* t2 to t1 at the trim step, so refn falls and the converter's threshold rises.

* BUFFERS
* Minimum inverters, PMOS twice the NMOS for about even edges: each drives only a few gates.
XMPS stepb trim_step vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNS stepb trim_step vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS2 step stepb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNS2 step stepb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG signb trim5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNG signb trim5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG2 sign signb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNG2 sign signb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FIXED CAPACITOR
* 370 fF: with the 287 fF of trim units and the preamp gate, refn matches the top plate.
XCF refn vss sky130_fd_pr__cap_mim_m3_1 W=13.45 L=13.45 MF=1
Cwr refn vss 40f

* BIT 0
* stepped = step and trim0; at_t1 = stepped for a positive code, its inverse for a negative one
XMPA0 steppedb0 step vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB0 steppedb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA0 steppedb0 step nand0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB0 nand0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPI0 stepped0 steppedb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI0 stepped0 steppedb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM0 stepped0 sign at_t1_0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNM0 stepped0 signb at_t1_0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN0 steppedb0 signb at_t1_0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNN0 steppedb0 sign at_t1_0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO0 at_t2_0 at_t1_0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO0 at_t2_0 at_t1_0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tap switches, minimum transmission gates: 22 kohm at slow, 0.2 and 0.4 ns on 9 and 19 fF
XMT1N0 t1 at_t1_0 plate0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1P0 t1 at_t2_0 plate0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2N0 t2 at_t2_0 plate0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2P0 t2 at_t1_0 plate0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC0_1 refn plate0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* BIT 1
* stepped = step and trim1; at_t1 = stepped for a positive code, its inverse for a negative one
XMPA1 steppedb1 step vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB1 steppedb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA1 steppedb1 step nand1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB1 nand1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPI1 stepped1 steppedb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI1 stepped1 steppedb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM1 stepped1 sign at_t1_1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNM1 stepped1 signb at_t1_1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN1 steppedb1 signb at_t1_1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNN1 steppedb1 sign at_t1_1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO1 at_t2_1 at_t1_1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO1 at_t2_1 at_t1_1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tap switches, minimum transmission gates: 22 kohm at slow, 0.2 and 0.4 ns on 9 and 19 fF
XMT1N1 t1 at_t1_1 plate1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1P1 t1 at_t2_1 plate1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2N1 t2 at_t2_1 plate1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2P1 t2 at_t1_1 plate1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1_1 refn plate1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC1_2 refn plate1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* BIT 2
* stepped = step and trim2; at_t1 = stepped for a positive code, its inverse for a negative one
XMPA2 steppedb2 step vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB2 steppedb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA2 steppedb2 step nand2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB2 nand2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPI2 stepped2 steppedb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI2 stepped2 steppedb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM2 stepped2 sign at_t1_2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNM2 stepped2 signb at_t1_2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN2 steppedb2 signb at_t1_2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNN2 steppedb2 sign at_t1_2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO2 at_t2_2 at_t1_2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO2 at_t2_2 at_t1_2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tap switches at 0.21 um a unit, so the plate settles in 0.4 ns at slow as the smaller ones do
XMT1N2 t1 at_t1_2 plate2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT1P2 t1 at_t2_2 plate2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2N2 t2 at_t2_2 plate2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2P2 t2 at_t1_2 plate2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_1 refn plate2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC2_2 refn plate2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC2_3 refn plate2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC2_4 refn plate2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* BIT 3
* stepped = step and trim3; at_t1 = stepped for a positive code, its inverse for a negative one
XMPA3 steppedb3 step vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB3 steppedb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA3 steppedb3 step nand3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB3 nand3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPI3 stepped3 steppedb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI3 stepped3 steppedb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM3 stepped3 sign at_t1_3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNM3 stepped3 signb at_t1_3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN3 steppedb3 signb at_t1_3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNN3 steppedb3 sign at_t1_3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO3 at_t2_3 at_t1_3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO3 at_t2_3 at_t1_3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tap switches at 0.21 um a unit, so the plate settles in 0.4 ns at slow as the smaller ones do
XMT1N3 t1 at_t1_3 plate3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT1P3 t1 at_t2_3 plate3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT2N3 t2 at_t2_3 plate3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMT2P3 t2 at_t1_3 plate3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC3_1 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC3_2 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC3_3 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC3_4 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC3_5 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC3_6 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC3_7 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC3_8 refn plate3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* BIT 4
* stepped = step and trim4; at_t1 = stepped for a positive code, its inverse for a negative one
XMPA4 steppedb4 step vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPB4 steppedb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA4 steppedb4 step nand4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNB4 nand4 trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPI4 stepped4 steppedb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI4 stepped4 steppedb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM4 stepped4 sign at_t1_4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNM4 stepped4 signb at_t1_4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPN4 steppedb4 signb at_t1_4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNN4 steppedb4 sign at_t1_4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO4 at_t2_4 at_t1_4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO4 at_t2_4 at_t1_4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tap switches at 0.21 um a unit, so the plate settles in 0.4 ns at slow as the smaller ones do
XMT1N4 t1 at_t1_4 plate4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMT1P4 t1 at_t2_4 plate4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMT2N4 t2 at_t2_4 plate4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMT2P4 t2 at_t1_4 plate4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC4_1 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_2 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_3 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_4 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_5 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_6 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_7 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_8 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_9 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_10 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_11 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_12 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_13 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_14 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_15 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
XC4_16 refn plate4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends
