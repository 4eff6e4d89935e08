.subckt clock_buffer vdd vss clk clk_latch clk_logic
* INPUT STAGE
XAP n1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the two second stages' 6 um of gates at a fan-out of four
XAN n1 clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width, as in every stage

* LATCH CLOCK
XBP clk_latch n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch clock pin is about 10 fF
XBN clk_latch n1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width, as in every stage

* LOGIC CLOCK
XCP clk_logic n1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four clock gates and three flip-flops, about 20 fF with their wiring
XCN clk_logic n1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width, as in every stage
.ends clock_buffer
