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

* ARRAY, TOP-PLATE SWITCHES, REFERENCES, TRIM AT ZERO
Xboot vdd 0 vin start boot bootstrap
Xdac vdd 0 vin vref start 0 b8 0 0 0 0 0 0 0 0 boot track vx y dac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 0 0 0 0 0 0 0 refn trim_array

* LOAD: THE COMPARATOR, ITS LATCH STROBED BY THE CLOCK BUFFER
Xbias vdd 0 vbp bias
Xpre vdd 0 vx refn vbp outp outn preamp
Xclock vdd 0 clk clk_latch clk_logic clock_buffer
Xlatch vdd 0 outp outn clk_latch decision comp latch
* Logic input on the decision and the flip-flop clock pins, as in the comparator bench
Ccomp comp 0 5f
Cdecision decision 0 5f
Clogic clk_logic 0 100f

* ACCURACY
.param reltol = 1e-3
.options reltol={reltol}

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
