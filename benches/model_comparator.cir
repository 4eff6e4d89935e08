* COMPARATOR OF THE MODEL BENCH
* The preamp and latch as in the converter, on their own.
* vcmp and rcmp come from sources with the array's capacitance behind a resistance,
* which is noiseless: in the converter vx and refn float while it decides, and their
* sampled noise is counted apart. The bench writes the control block: the threshold by
* bisection, the decision time at two overdrives and the preamp's noise.
.param vdiff = 0
.param vfirst = 0
.param tper = {1/26e6}

* COMPARATOR
* The first four blocks of gansa_analog in its order, so that a seed draws the
* converter's own die.
Xcclock vdd 0 cmp_clk cmp_clk_latch cmp_clk_logic clock_buffer
Xcbias vdd 0 cmp_vbp bias
Xcpre vdd 0 cmp_inp cmp_inn cmp_vbp cmp_outp cmp_outn preamp
Xclatch vdd 0 cmp_outp cmp_outn cmp_clk_latch cmp_q cmp_qb latch
Ccq cmp_q 0 5f
Ccqb cmp_qb 0 5f
Cclogic cmp_clk_logic 0 100f

* CLOCK
* High for the first half period (latch in reset), strobes at tper/2 and 3 tper/2.
Vcclk cmp_clk_source 0 pulse({vdd} 0 {tper/2} 0.3n 0.3n {tper/2 - 0.3n} {tper})
Rcclk cmp_clk_source cmp_clk 50

* VX AND REFN
* The first strobe sees vfirst, far on the other side of the threshold, so that the
* second, at vdiff, flips the latch from a known state.
Vcdac cmp_dac_source 0 dc {vref/2 + vdiff} ac 1
+ pwl(0 {vref/2 + vfirst} {tper} {vref/2 + vfirst} {tper + 0.1n} {vref/2 + vdiff})
Rcdac cmp_dac_source cmp_inp 1k noisy=0
Ccdac cmp_inp 0 0.65p
Vccom cmp_com_source 0 {vref/2}
Rcref cmp_com_source cmp_inn 1k noisy=0
Ccref cmp_inn 0 0.9p

* ACCURACY
* At 1e-4 the model's rows read as at 1e-5 and 1e-6 at fast (accuracy note), and the
* front end runs about a fifth faster.
.param block_reltol = 1e-4
.options reltol={block_reltol} vntol=1e-9
