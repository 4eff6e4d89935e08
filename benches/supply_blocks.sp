Gansa supply by block: each block's average current over one frame while converting

* INCLUDES
* The converter of the supply bench, with gansa_analog and dac opened out so that every
* block draws through an ammeter of its own. The nodes are the supply bench's.
.include $ROOT/build/logic/gansa_logic_gates.spice

* PARAMETERS
.param period = {1/26e6}
.param high = {0.5*period}
.param edge = 0.3n
.param lsb = {vref/512}
.param release = {3.75*period}

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* AMMETERS
Vm_clock vdd vdd_clock 0
Vm_bias vdd vdd_bias 0
Vm_preamp vdd vdd_preamp 0
Vm_latch vdd vdd_latch 0
Vm_boot vdd vdd_boot 0
Vm_drivers vdd vdd_drivers 0
Vm_top vdd vdd_top 0
Vm_trim vdd vdd_trim 0
Vm_logic vdd vdd_logic 0
Vm_vcom vref vref_vcom 0
Vm_taps vref vref_taps 0
Vm_array vref vref_array 0

* CLOCK, RESET AND INPUT
Vclk clk_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {high - edge} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 5f
Vin vin_source 0 {170.5*lsb}
Rin vin_source vin 100

* COMPARATOR
Xclock vdd_clock 0 clk clk_latch clk_logic clock_buffer
Xbias vdd_bias 0 vbp bias
Xpre vdd_preamp 0 vx refn vbp outp outn preamp
Xlatch vdd_latch 0 outp outn clk_latch decision comp latch

* SAMPLER AND ARRAY
Xboot vdd_boot 0 vin start boot bootstrap
Xd8 vdd_drivers 0 start stop b8 startb8 ref8 low8 plate_decoder
Xd7 vdd_drivers 0 start stop b7 startb7 ref7 low7 plate_decoder
Xd6 vdd_drivers 0 start stop b6 startb6 ref6 low6 plate_decoder
Xd5 vdd_drivers 0 start stop b5 startb5 ref5 low5 plate_decoder
Xd4 vdd_drivers 0 start stop b4 startb4 ref4 low4 plate_decoder
Xdx vdd_drivers 0 start stop 0 startbx refx lowx plate_decoder
Xd3 vdd_drivers 0 0 stop b3 startb3 ref3 low3 plate_decoder
Xd2 vdd_drivers 0 0 stop b2 startb2 ref2 low2 plate_decoder
Xd1 vdd_drivers 0 0 stop b1 startb1 ref1 low1 plate_decoder
Xd0 vdd_drivers 0 0 stop b0 startb0 ref0 low0 plate_decoder
Xarray vdd_drivers 0 vin vref_array boot track
+ startb8 startb7 startb6 startb5 startb4 startbx
+ ref8 ref7 ref6 ref5 ref4 refx ref3 ref2 ref1 ref0
+ low8 low7 low6 low5 low4 lowx low3 low2 low1 low0 vx y cdac
Cwx vx 0 40f
Xtop vdd_top 0 sample vcom vx refn track sample_switch

* REFERENCES AND TRIM
Xvcom vref_vcom 0 vcom vcom_divider
Xtaps vref_taps 0 t1 t2 trim_divider
Xtrim vdd_trim 0 t1 t2 trim_step 0 0 0 0 0 0 refn trim_array

* LOGIC
Xlogic vdd_logic 0 clk_logic rst_n comp b8 b7 b6 b5 b4 b3 b2 b1 b0 start stop sample trim_step
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid gansa_logic_gates

* OUTPUT LOADS
Ccode8 code8 0 5f
Ccode7 code7 0 5f
Ccode6 code6 0 5f
Ccode5 code5 0 5f
Ccode4 code4 0 5f
Ccode3 code3 0 5f
Ccode2 code2 0 5f
Ccode1 code1 0 5f
Ccode0 code0 0 5f
Cvalid valid 0 5f

.control
set num_threads=1
save vdd valid i(Vdd) i(Vref) i(Vm_clock) i(Vm_bias) i(Vm_preamp) i(Vm_latch) i(Vm_boot)
+ i(Vm_drivers) i(Vm_top) i(Vm_trim) i(Vm_logic) i(Vm_vcom) i(Vm_taps) i(Vm_array)
tran 0.1n 1.8u

* AVERAGES OVER ONE WHOLE FRAME
let half = v(vdd)[0]/2
meas tran frame_start when v(valid)=$&half rise=1
let frame_end = frame_start + 13/26e6
meas tran idd avg i(Vdd) from=$&frame_start to=$&frame_end
meas tran iref avg i(Vref) from=$&frame_start to=$&frame_end
meas tran clock avg i(Vm_clock) from=$&frame_start to=$&frame_end
meas tran bias avg i(Vm_bias) from=$&frame_start to=$&frame_end
meas tran preamp avg i(Vm_preamp) from=$&frame_start to=$&frame_end
meas tran latch avg i(Vm_latch) from=$&frame_start to=$&frame_end
meas tran boot avg i(Vm_boot) from=$&frame_start to=$&frame_end
meas tran drivers avg i(Vm_drivers) from=$&frame_start to=$&frame_end
meas tran top avg i(Vm_top) from=$&frame_start to=$&frame_end
meas tran trim avg i(Vm_trim) from=$&frame_start to=$&frame_end
meas tran logic avg i(Vm_logic) from=$&frame_start to=$&frame_end
meas tran vcom avg i(Vm_vcom) from=$&frame_start to=$&frame_end
meas tran taps avg i(Vm_taps) from=$&frame_start to=$&frame_end
meas tran array avg i(Vm_array) from=$&frame_start to=$&frame_end
let idd_ua = -idd*1e6
let iref_ua = -iref*1e6
let clock_ua = clock*1e6
let bias_ua = bias*1e6
let preamp_ua = preamp*1e6
let latch_ua = latch*1e6
let boot_ua = boot*1e6
let drivers_ua = drivers*1e6
let top_ua = top*1e6
let trim_ua = trim*1e6
let logic_ua = logic*1e6
let vcom_ua = vcom*1e6
let taps_ua = taps*1e6
let array_ua = array*1e6
let switching_ua = clock_ua + latch_ua + boot_ua + drivers_ua + top_ua + trim_ua + logic_ua
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "clock_ua = $&clock_ua"
echo "bias_ua = $&bias_ua"
echo "preamp_ua = $&preamp_ua"
echo "latch_ua = $&latch_ua"
echo "boot_ua = $&boot_ua"
echo "drivers_ua = $&drivers_ua"
echo "top_ua = $&top_ua"
echo "trim_ua = $&trim_ua"
echo "logic_ua = $&logic_ua"
echo "switching_ua = $&switching_ua"
echo "vcom_ua = $&vcom_ua"
echo "taps_ua = $&taps_ua"
echo "array_ua = $&array_ua"
.endc
.end
