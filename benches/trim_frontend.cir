* FRONT END FOR THE TRIM SEARCH
* Frames of four clocks that end at the bit-8 strobe: clocks 0 and 1 track, sample falls at
* clock 2, the trim step follows on its falling edge, START falls at clock 3 and the latch
* decides on the falling edge within clock 3. The decision is read just before the next frame,
* and vx and refn just before the clock starts to fall for the strobe.
* The plates track one clock less than in the converter, still hundreds of time constants.
.param period = {1/26e6}
.param frame_ns = {4e9*period}
.param decide_ns = {4e9*period - 1}
.param input_ns = {3.45e9*period - 0.3}
.param edge = 0.3n

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
Vin vin_source 0 {vin_level}
Rin vin_source vin 100
Vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.45*period - edge} {period})
Rclk clk_source clk 50

* FRAME CONTROLS
* Drawn with 100 ps edges, as the logic's bridges would drive them.
Vstart start 0 pulse({vdd} 0 {3*period} 100p 100p {period - 100p} {4*period})
Vsample sample 0 pulse({vdd} 0 {2*period} 100p 100p {2*period - 100p} {4*period})
Vstep trim_step 0 pulse(0 {vdd} {2.45*period} 100p 100p {1.55*period - 100p} {4*period})
Vstop stop 0 0
Vb8 b8 0 {vdd}

* TRIM PINS
Vt5 trim5 0 {trim5*vdd}
Vt4 trim4 0 {trim4*vdd}
Vt3 trim3 0 {trim3*vdd}
Vt2 trim2 0 {trim2*vdd}
Vt1 trim1 0 {trim1*vdd}
Vt0 trim0 0 {trim0*vdd}

* FRONT END
* In the order of gansa_analog, so that a seed draws the converter's own die.
Xclock vdd 0 clk clk_latch clk_logic clock_buffer
Xbias vdd 0 vbp bias
Xpre vdd 0 vx refn vbp outp outn preamp
* decision (the latch's qb) is high when vin is above the threshold.
Xlatch vdd 0 outp outn clk_latch above decision latch
Xboot vdd 0 vin start boot bootstrap
Xdac vdd 0 vin vref start stop b8 0 0 0 0 0 0 0 0 boot track vx y dac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 trim_step trim5 trim4 trim3 trim2 trim1 trim0 refn trim_array
Clogic clk_logic 0 100f
Cabove above 0 5f
Cdecision decision 0 5f

* ACCURACY
* At the default reltol of 1e-3 the threshold was off by up to 0.4 mV, and decisions
* within 0.3 mV of it changed from frame to frame. With trapezoidal steps at 3e-5 the
* offset at code 0 was still 0.12 mV off and the step 0.015 mV off at fast, a third of
* the step row's margin. Gear steps at 3e-5 give the step of a 3e-6 run.
.param reltol = 3e-5
.options reltol={reltol} method=gear
