Gansa window: MSB plate delay, residue and preamp output at the bit-8 and bit-7 strobes, 45 % duty, routed logic as the kit's cells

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
.param next_input = {22.3*period}       $ after the first frame's last strobe, before it starts tracking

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
* Half an LSB above Vcom, so the MSB decision is the closest one of the first frame, then
* half an LSB above three quarters of the range, so the bit-7 decision is that of the second
Vin vin_source 0 pwl(0 {256.5*lsb} {next_input} {256.5*lsb} {next_input + edge} {384.5*lsb})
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

* PREAMP GAIN
* A copy of the bias and preamp with 1 mV across its inputs at Vcom and the latch in reset as
* its load. It refers the converter's preamp output to its input.
Xbias_gain vdd 0 vbp_gain bias
Xpre_gain vdd 0 inp_gain inn_gain vbp_gain outp_gain outn_gain preamp
Xlatch_gain vdd 0 outp_gain outn_gain vdd q_gain qb_gain latch
Vinp_gain inp_gain 0 {vref/2 + 0.5m}
Vinn_gain inn_gain 0 {vref/2 - 0.5m}

* ACCURACY
.param reltol = 1e-3
.options reltol={reltol}

.control
set num_threads=1
save vdd clk start xanalog.clk_latch xanalog.xdac.ref8 xanalog.xdac.ref7 xanalog.vx xanalog.refn
+ xanalog.outp xanalog.outn outp_gain outn_gain
* A 0.5 ns maximum step: left to itself ngspice holds its step to the print step, which took
* four times as long and moved the residue by 0.02 mV (accuracy note). The code benches keep
* the print step, because at 0.5 ns they misread codes at tt.
tran 0.05n 1100n 0 0.5n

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

* PREAMP OUTPUT AT THE BIT-8 STROBE
* Referred to the input by the copy's gain and set against the settled vx - refn. The
* latch's kickback after the strobe would spoil a settled reading of the output itself.
let gain = (v(outp_gain) - v(outn_gain))/1m
meas tran preamp_gain find gain at=$&strobe
let output = v(xanalog.outp) - v(xanalog.outn)
meas tran output_at_strobe find output at=$&strobe
let preamp8 = 1000*abs(output_at_strobe/preamp_gain - settled)
echo "preamp_bit8_mv = $&preamp8"

* SECOND FRAME: THE BIT-7 STROBE
meas tran start_fall2 when v(start)=$&half fall=2
let launch_from2 = start_fall2 - 15e-9
meas tran launch2 when v(clk)=$&half rise=1 from=$&launch_from2
meas tran launch7 when v(clk)=$&half rise=2 from=$&launch_from2
meas tran next_launch7 when v(clk)=$&half rise=3 from=$&launch_from2
meas tran strobe7 when v(xanalog.clk_latch)=$&half fall=2 from=$&launch2
meas tran at_strobe7 find difference at=$&strobe7
meas tran settled7 find difference at=$&next_launch7
meas tran output_at_strobe7 find output at=$&strobe7
let residue7 = 1000*abs(at_strobe7 - settled7)
let preamp7 = 1000*abs(output_at_strobe7/preamp_gain - settled7)
echo "residue_bit7_mv = $&residue7"
echo "preamp_bit7_mv = $&preamp7"

* WORST OF THE THREE
let worst = max(max(residue, preamp8), max(residue7, preamp7))
echo "window_error_mv = $&worst"
.endc
.end
