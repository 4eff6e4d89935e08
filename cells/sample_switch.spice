* Top-plate switches: vx and refn to Vcom, and the buffer that also drives the y switch
.subckt sample_switch vdd vss sample vcom vx refn track

* BUFFER
* A minimum inverter, then about five times minimum for the 4.4 um of switch gates on track.
XMP1 sampleb sample vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 sampleb sample vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 track sampleb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 track sampleb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWITCHES
* vx and refn are identical, so their charge injection is common mode at the preamp.
* W/L 2/0.15 lvt: the held sample lags the input by 1.2 ns at slow. Keep it short, because
* the last sample's kick moves vcom by tens of mV and with it this switch's resistance while
* the tracking current flows. At W 1 um the second harmonic near Nyquist was -55 dBc at slow,
* and at W 4 um the fast corner read the centre of code 128 as 127.
XMX vx track vcom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR refn track vcom vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
