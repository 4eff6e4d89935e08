* PARAMETERS
.param period = {1/26e6}
.param edge = 0.3n
.param high = {0.45*period}             $ 45 % duty, as in the convert bench
.param lsb = {vref/512}

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
* vin = 0 in the first run (vx steps up by about 0.48 V), full scale in the second (down)
Vin vin_source 0 dc 0
Rin vin_source vin 100

* CLOCK
* Each rising edge comes 0.5 ns before the frame controls move, as the logic's
* clock-to-output would place it. From clock 3 the clock stays high, so the latch is
* held in reset and no strobe kicks the floating inputs while the step settles.
Vclk clk_source 0 pwl(0 0 {period - 0.5n} 0 {period - 0.5n + edge} {vdd} {period + high - 0.5n} {vdd}
+ {period + high - 0.5n + edge} 0 {2*period - 0.5n} 0 {2*period - 0.5n + edge} {vdd}
+ {2*period + high - 0.5n} {vdd} {2*period + high - 0.5n + edge} 0 {3*period - 0.5n} 0
+ {3*period - 0.5n + edge} {vdd})
Rclk clk_source clk 50

* FRAME CONTROLS
* Tracking from rest, the sampling instant at clock 2, START falls at clock 3 and the MSB
* plate goes to vref.
Vstart start 0 pwl(0 {vdd} {3*period} {vdd} {3*period + 100p} 0)
Vsample sample 0 pwl(0 {vdd} {2*period} {vdd} {2*period + 100p} 0)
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
.param reltol = 1e-4
.options reltol={reltol}

.control
set num_threads=1
save vdd vref_source start vx refn y

* ERROR 12 NS AFTER START FALLS
* Each step starts from rest and is read against vx - refn at the end of the hold, when
* the bias line and the pair's well have recovered from it. The drift over the hold's last
* microsecond shows how far from settled that reference still is.
* A 1 ns maximum step keeps the hold affordable.
tran 0.05n 4.12u 0 1n
let hold = 4u
let half = v(vdd)[0]/2
let difference = v(vx) - v(refn)
meas tran step_up when v(start)=$&half fall=1
let at_up = step_up + 12n
let late_up = step_up + hold - 1u
let end_up = step_up + hold - 1n
meas tran up_now find difference at=$&at_up
meas tran up_late find difference at=$&late_up
meas tran up_end find difference at=$&end_up
let error_up = 1000*abs(up_now - up_end)
let drift_up = 1000*abs(up_late - up_end)
echo "step_up_mv = $&error_up"
echo "drift_up_mv = $&drift_up"
set error_up = "$&error_up"
set drift_up = "$&drift_up"

let full_scale = v(vref_source)[0]
alter vin dc = $&full_scale
tran 0.05n 4.12u 0 1n
let hold = 4u
let half = v(vdd)[0]/2
let difference = v(vx) - v(refn)
meas tran step_down when v(start)=$&half fall=1
let at_down = step_down + 12n
let late_down = step_down + hold - 1u
let end_down = step_down + hold - 1n
meas tran down_now find difference at=$&at_down
meas tran down_late find difference at=$&late_down
meas tran down_end find difference at=$&end_down
let error_down = 1000*abs(down_now - down_end)
let drift_down = 1000*abs(down_late - down_end)
echo "step_down_mv = $&error_down"
echo "drift_down_mv = $&drift_down"
let msb_error = max($error_up, error_down)
let settle_drift = max($drift_up, drift_down)
echo "msb_error_mv = $&msb_error"
echo "settle_drift_mv = $&settle_drift"

* BRIDGE NODE FLOOR
* The full-scale step pulls y down through the bridge when the plates leave vin.
meas tran y_low min v(y)
let y_min = 1000*y_low
echo "y_min_mv = $&y_min"
.endc
