* FRONT END OF THE MODEL BENCH
* The array with its switches and loads as the converter has them. The frame controls,
* the bits and vin are written by the bench as PWL sources, and so are the measures.

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
Rin vin_source vin 100

* BLOCKS IN THE CONVERTER'S ORDER
* ngspice draws each device's mismatch as it expands the deck, so the blocks come first and
* in the order of gansa_analog: a seed is then the converter's own die. The clock input is
* held high, which holds the latch in reset: a strobing latch would kick vx through the
* preamp at every falling edge. The trim is at zero.
Xclock vdd 0 vdd clk_latch clk_logic clock_buffer
Xbias vdd 0 vbp bias
Xpre vdd 0 vx refn vbp outp outn preamp
Xlatch vdd 0 outp outn clk_latch above decision latch
Xboot vdd 0 vin start boot bootstrap
Xdac vdd 0 vin vref start stop b8 b7 b6 b5 b4 b3 b2 b1 b0 boot track vx y dac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 trim_step 0 0 0 0 0 0 refn trim_array
Clogic clk_logic 0 100f
Cabove above 0 5f
Cdecision decision 0 5f

* CHARGE FOR THE CAPACITANCE OF VX AND REFN
* 10 fC into each node once the plates have been stepped: the sampled kT/C noise
* follows from the step that it gives.
Iqx 0 vx pwl(0 0 {tq} 0 {tq + 0.1n} 10u {tq + 1.1n} 10u {tq + 1.2n} 0)
Iqr 0 refn pwl(0 0 {tq + 30n} 0 {tq + 30.1n} 10u {tq + 31.1n} 10u {tq + 31.2n} 0)

* ACCURACY
* At 1e-4 the model's rows read as at 1e-5 and 1e-6 at fast (accuracy note), and the
* front end runs about a fifth faster.
.param block_reltol = 1e-4
.options reltol={block_reltol} vntol=1e-8
