Gansa window: MSB plate delay and residue at the bit-8 strobe, 45 % duty, routed logic as the kit's cells

* INCLUDES
* The logic as the flow routed it, with its clock gates, port buffers and wire loads, built
* by make logic-routed from the same RTL that the other benches run.
.include ../cells/gansa_analog.spice
.include ../cells/dac.spice
.include $ROOT/build/logic/gansa_logic_routed.spice

* PARAMETERS
.param period = {1/26e6}
.param high = {0.45*period}             $ 45 % duty: the short high phase in which the array settles
.param edge = 0.3n
.param lsb = {vref/512}
.param release = {8.75*period}          $ after the bias has started, a quarter period after a rising edge

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* CLOCK, RESET AND INPUT
Vclk clk_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {high - edge} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 5f
* Half an LSB above Vcom: the MSB decision is the closest one of the frame
Vin vin_source 0 {256.5*lsb}
Rin vin_source vin 100

* CONVERTER WITH ITS LOGIC AS CELLS
Xanalog vdd 0 vin vref clk start stop sample trim_step b8 b7 b6 b5 b4 b3 b2 b1 b0
+ 0 0 0 0 0 0 comp clk_logic gansa_analog
Xlogic vdd 0 clk_logic rst_n comp b8 b7 b6 b5 b4 b3 b2 b1 b0 start stop sample trim_step
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid gansa_logic_routed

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

* ACCURACY
.param reltol = 1e-3
.options reltol={reltol}

.control
set num_threads=1
save vdd clk start xanalog.clk_latch xanalog.xdac.ref8 xanalog.xdac.ref7 xanalog.vx xanalog.refn
* A 0.5 ns maximum step: left to itself ngspice holds its step to the print step, which took
* four times as long and moved the residue by 0.02 mV (accuracy note). The code benches keep
* the print step, because at 0.5 ns they misread codes at tt.
tran 0.05n 565n 0 0.5n

* EDGE THAT ENDS TRACKING
* START falls on the first frame's clock 3. The rising edge before it is found
* from the clock's own crossings, at half the supply on the clk pin.
let half = v(vdd)[0]/2
meas tran start_fall when v(start)=$&half fall=1
let launch_from = start_fall - 15e-9
meas tran launch when v(clk)=$&half rise=1 from=$&launch_from
meas tran next_launch when v(clk)=$&half rise=2 from=$&launch_from

* MSB PLATE DRIVER
* ref8 low turns on the MSB plate's vref switch.
meas tran gate_low when v(xanalog.xdac.ref8)=$&half fall=1 from=$&launch
let edge_to_plate = 1e9*(gate_low - launch)
echo "edge_to_plate_ns = $&edge_to_plate"

* RESIDUE AT THE BIT-8 STROBE
* The latch resolves on the falling edge of its clock. The settled value is read
* just before the next edge moves the bit-7 plate.
meas tran strobe when v(xanalog.clk_latch)=$&half fall=1 from=$&launch
let difference = v(xanalog.vx) - v(xanalog.refn)
meas tran at_strobe find difference at=$&strobe
meas tran settled find difference at=$&next_launch
let window = 1e9*(strobe - gate_low)
let residue = 1000*abs(at_strobe - settled)
echo "window_ns = $&window"
echo "residue_mv = $&residue"
.endc
.end
