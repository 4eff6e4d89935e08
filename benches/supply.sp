Gansa supply: VDD and Vref current while converting, logic as the kit's cells on transistors

* INCLUDES
* The synthesised logic is built by make logic from the same RTL that the other benches run.
.include ../cells/gansa_analog.spice
.include ../cells/dac.spice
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

* CLOCK, RESET AND INPUT
Vclk clk_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {high - edge} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 5f
* A code near a quarter of the range, so half the bits change state in every frame
Vin vin_source 0 {170.5*lsb}
Rin vin_source vin 100

* CONVERTER WITH ITS LOGIC AS CELLS
Xanalog vdd 0 vin vref clk start stop sample trim_step b8 b7 b6 b5 b4 b3 b2 b1 b0
+ 0 0 0 0 0 0 comp clk_logic gansa_analog
Xlogic vdd 0 clk_logic rst_n comp b8 b7 b6 b5 b4 b3 b2 b1 b0 start stop sample trim_step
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
save vdd valid i(Vdd) i(Vref)
tran 0.1n 1.8u

* AVERAGES OVER ONE WHOLE FRAME
* From the first valid clock 0 (two frames after release) to the next
let half = v(vdd)[0]/2
meas tran frame_start when v(valid)=$&half rise=1
let frame_end = frame_start + 13/26e6
meas tran idd avg i(Vdd) from=$&frame_start to=$&frame_end
meas tran iref avg i(Vref) from=$&frame_start to=$&frame_end
let idd_ua = -idd*1e6
let iref_ua = -iref*1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
