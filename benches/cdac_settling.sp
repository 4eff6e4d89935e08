Gansa cdac_settling: MSB step at the comparator input, drawn array with its drivers, comparator as the load

* INCLUDES
* The drawn array's own configuration lists cdac alone, so every other block comes from
* its schematic here. dac.spice is left out because its estimated y loads would count
* twice against the extracted array.
.include ../cells/plate_decoder.spice
.include ../cells/bootstrap.spice
.include ../cells/sample_switch.spice
.include ../cells/vcom_divider.spice
.include ../cells/trim_divider.spice
.include ../cells/trim_array.spice
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/clock_buffer.spice
.include ../cells/latch.spice

* PARAMETERS
.param period = {1/26e6}
.param lsb = {vref/512}

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
* vin = 0 in the first frame (vx steps up by about 0.48 V), full scale in the second (down)
Vin vin_source 0 pwl(0 0 {3.5*period} 0 {3.5*period + 1n} {vref})
Rin vin_source vin 100

* CLOCK
* 45 % duty as in the convert bench; each rising edge comes 0.5 ns before the
* frame controls move, as the logic's clock-to-output would place it, so the
* array settles while the latch is in reset and the strobe follows 17 ns later.
Vclk clk_source 0 pulse(0 {vdd} {period - 0.5n} 0.3n 0.3n {0.45*period - 0.3n} {period})
Rclk clk_source clk 50

* FRAME CONTROLS
* Five-clock frames: START falls at clock 3 and the MSB plate goes to vref.
Vstart start 0 pulse({vdd} 0 {3*period} 100p 100p {period - 100p} {5*period})
Vsample sample 0 pulse({vdd} 0 {2*period} 100p 100p {2*period - 100p} {5*period})
Vb8 b8 0 {vdd}

* PLATE DECODERS
* As in the dac block: the LSB plates and y stay at ground while tracking.
Xd8 vdd 0 start 0 b8 startb8 ref8 low8 plate_decoder
Xd7 vdd 0 start 0 0 startb7 ref7 low7 plate_decoder
Xd6 vdd 0 start 0 0 startb6 ref6 low6 plate_decoder
Xd5 vdd 0 start 0 0 startb5 ref5 low5 plate_decoder
Xd4 vdd 0 start 0 0 startb4 ref4 low4 plate_decoder
Xdx vdd 0 start 0 0 startbx refx lowx plate_decoder
Xd3 vdd 0 0 0 0 startb3 ref3 low3 plate_decoder
Xd2 vdd 0 0 0 0 startb2 ref2 low2 plate_decoder
Xd1 vdd 0 0 0 0 startb1 ref1 low1 plate_decoder
Xd0 vdd 0 0 0 0 startb0 ref0 low0 plate_decoder

* DRAWN ARRAY, TOP-PLATE SWITCHES, REFERENCES, TRIM AT ZERO
Xboot vdd 0 vin start boot bootstrap
Xarray vdd 0 vin vref boot track
+ startb8 startb7 startb6 startb5 startb4 startbx
+ ref8 ref7 ref6 ref5 ref4 refx ref3 ref2 ref1 ref0
+ low8 low7 low6 low5 low4 lowx low3 low2 low1 low0 vx y cdac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 0 0 0 0 0 0 0 refn trim_array

* ESTIMATED WIRE LOAD
* vx from the cell's edge to the preamp and its switch, which are not drawn yet
Cwx vx 0 40f

* LOAD: THE COMPARATOR, ITS LATCH STROBED BY THE CLOCK BUFFER
Xbias vdd 0 vbp bias
Xpre vdd 0 vx refn vbp outp outn preamp
Xclock vdd 0 clk clk_latch clk_logic clock_buffer
Xlatch vdd 0 outp outn clk_latch decision comp latch
* Logic input on the decision and the flip-flop clock pins, as in the comparator bench
Ccomp comp 0 5f
Cdecision decision 0 5f
Clogic clk_logic 0 100f

.control
set num_threads=1
save vdd start vx refn y
tran 0.05n 390n

* ERROR 12 NS AFTER START FALLS
* Settled value taken a clock later, just before tracking resumes.
let half = v(vdd)[0]/2
let difference = v(vx) - v(refn)
meas tran step_up when v(start)=$&half fall=1
meas tran step_down when v(start)=$&half fall=2
let at_up = step_up + 12n
let end_up = step_up + 36n
let at_down = step_down + 12n
let end_down = step_down + 36n
meas tran up_now find difference at=$&at_up
meas tran up_end find difference at=$&end_up
meas tran down_now find difference at=$&at_down
meas tran down_end find difference at=$&end_down
let error_up = 1000*abs(up_now - up_end)
let error_down = 1000*abs(down_now - down_end)
let msb_error = max(error_up, error_down)
echo "step_up_mv = $&error_up"
echo "step_down_mv = $&error_down"
echo "msb_error_mv = $&msb_error"

* BRIDGE NODE FLOOR
* The full-scale frame pulls y down through the bridge when the plates leave vin.
meas tran y_low min v(y)
let y_min = 1000*y_low
echo "y_min_mv = $&y_min"
.endc
.end
