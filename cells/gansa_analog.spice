* Analog top: sampler, array, reference dividers, trim and comparator
.subckt gansa_analog vdd vss vin vref clk start stop sample trim_step b8 b7 b6 b5 b4 b3 b2 b1 b0
+ trim5 trim4 trim3 trim2 trim1 trim0 comp clk_logic

* The order of the blocks is the order in which ngspice draws their mismatch. Every deck
* that switches mismatch on places them so, the comparator's blocks first, so that a seed
* is one die in every bench and a deck of the comparator alone needs nothing else.

* CLOCK AND BIAS
Xclock vdd vss clk clk_latch clk_logic clock_buffer
Xbias vdd vss vbp bias

* COMPARATOR
* The latch's qb is high when vx is below refn, that is when the input is above the trial level.
Xpre vdd vss vx refn vbp outp outn preamp
Xlatch vdd vss outp outn clk_latch decision comp latch

* SAMPLER AND ARRAY
Xboot vdd vss vin start boot bootstrap
Xdac vdd vss vin vref start stop b8 b7 b6 b5 b4 b3 b2 b1 b0 boot track vx y dac
Xtop vdd vss sample vcom vx refn track sample_switch

* REFERENCES
Xvcom vref vss vcom vcom_divider
Xtaps vref vss t1 t2 trim_divider
Xtrim vdd vss t1 t2 trim_step trim5 trim4 trim3 trim2 trim1 trim0 refn trim_array
.ends
