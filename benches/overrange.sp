Gansa overrange: inputs below ground and above the reference, then codes either side of the major carry

* INCLUDES
.include ../cells/dac.spice
.include ../cells/gansa_logic.spice

* PARAMETERS
.param period = {1/26e6}
.param frame = {13*period}
.param high = {0.45*period}             $ 45 % duty: the short high phase in which the array settles
.param edge = 0.3n
.param lsb = {vref/512}
.param release = {20.75*period}         $ a quarter period after a rising edge
.param first = {release + 22*period}    $ a quarter period into clock 7 of the first valid frame
.param below = -0.2                     $ input under ground, as in a load step
.param above = 1.4                      $ input over the reference
.csparam first = {first}
.csparam frame = {frame}
.csparam edge = {edge}

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* GROUND RETURNS
* The bootstrap and the array with its decoders return to ground through their own
* sources, so that the current that they draw from the substrate can be read apart.
Vss_boot vss_boot 0 0
Vss_array vss_array 0 0

* CLOCK AND RESET
Vclk clk_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {high - edge} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 5f

* INPUT
* Each level is held from the middle of one conversion to the middle of the next, so the
* frame before the input leaves the range is still converting when it does. Code 509 comes
* before both the input under ground and code 0, so that the two frames switch alike and
* the second serves as the reference for the ground current of the first.
Vin vin_source 0 pwl(0 {509.5*lsb}
+ {first} {509.5*lsb}               {first + edge} {below}
+ {first + 1*frame} {below}         {first + 1*frame + edge} {above}
+ {first + 2*frame} {above}         {first + 2*frame + edge} {255.5*lsb}
+ {first + 3*frame} {255.5*lsb}     {first + 3*frame + edge} {256.5*lsb}
+ {first + 4*frame} {256.5*lsb}     {first + 4*frame + edge} {509.5*lsb}
+ {first + 5*frame} {509.5*lsb}     {first + 5*frame + edge} {0.5*lsb})
Rin vin_source vin 100

* CONVERTER
* The blocks of gansa_analog, wired exactly as there (a change to it must be made here too),
* with the logic of gansa. y starts away from its tracking level: codes must be right from
* the first valid frame.
Xclock vdd 0 clk clk_latch clk_logic clock_buffer
Xbias vdd 0 vbp bias
Xboot vdd vss_boot vin start boot bootstrap
Xdac vdd vss_array vin vref start stop b8 b7 b6 b5 b4 b3 b2 b1 b0 boot track vx y dac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 trim_step 0 0 0 0 0 0 refn trim_array
Xpre vdd 0 vx refn vbp outp outn preamp
Xlatch vdd 0 outp outn clk_latch decision comp latch
Xlogic vdd 0 clk_logic rst_n comp b8 b7 b6 b5 b4 b3 b2 b1 b0 start stop sample trim_step
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid gansa_logic
.ic v(y)=0.9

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
save vdd vref_source valid sample code8 code7 code6 code5 code4 code3 code2 code1 code0
save i(Vin) i(Vss_boot) i(Vss_array)
tran 0.1n 4.95u

* CODES
* The k-th valid pulse carries the k-th input. A first valid before 43 periods would
* carry the frame sampled with the uncharged bootstrap, so it counts as a full-scale error.
compose ideal values 509 0 511 255 256 509 0
let half = v(vdd)[0]/2
let codes = vector(7)
let errors = vector(7)
let k = 1
while k <= 7
  meas tran valid_at when v(valid)=$&half rise=$&k
  let at = valid_at + 19n
  meas tran bit8 find v(code8) at=$&at
  meas tran bit7 find v(code7) at=$&at
  meas tran bit6 find v(code6) at=$&at
  meas tran bit5 find v(code5) at=$&at
  meas tran bit4 find v(code4) at=$&at
  meas tran bit3 find v(code3) at=$&at
  meas tran bit2 find v(code2) at=$&at
  meas tran bit1 find v(code1) at=$&at
  meas tran bit0 find v(code0) at=$&at
  let code = 256*(bit8 gt half) + 128*(bit7 gt half) + 64*(bit6 gt half) + 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
  let want = ideal[k-1]
  let codes[k-1] = code
  let errors[k-1] = abs(code - want)
  if k eq 1
    if valid_at lt 1.65u
      let errors[0] = 512
    end
  end
  echo "frame $&k ideal $&want code $&code"
  let k = k + 1
end

* CLIPPING AND RECOVERY
* The entry frame is converting when the input falls under ground.
let below_code = codes[1]
let above_code = codes[2]
let clip_error = vecmax(errors[1,2])
let code_error = vecmax(errors[3,6])
let entry_error = errors[0]
echo "below_code = $&below_code"
echo "above_code = $&above_code"
echo "clip_error_lsb = $&clip_error"
echo "code_error_lsb = $&code_error"
echo "entry_error_lsb = $&entry_error"

* INPUT CURRENT UNDER GROUND
* From the input's step under ground to its step back up, positive into the converter.
* It holds the sampling charge of the plates and the bootstrap and every leak into vin.
let from = first + edge
let to = first + frame
meas tran pin_avg avg i(Vin) from=$&from to=$&to
meas tran pin_max max i(Vin) from=$&from to=$&to
meas tran pin_min min i(Vin) from=$&from to=$&to
let vin_avg = -1e6*pin_avg
let vin_peak = 1e6*abs(pin_max)
if abs(pin_min) gt abs(pin_max)
  let vin_peak = 1e6*abs(pin_min)
end
echo "vin_current_avg_ua = $&vin_avg"
echo "vin_current_peak_ua = $&vin_peak"

* SUBSTRATE CURRENT UNDER GROUND
* Bodies and sources share the ground pins of the bootstrap and the array, which also
* carry the plate switches' and decoders' own currents. Those cancel when the same current
* in a reference frame is subtracted (code 0 at its centre, after the same code 509, so
* every gate moves at the same instant), point by point for the peak. What is left is
* what the input under ground draws from ground: forward junctions, ground switches whose
* source sits under their grounded gate, and the plates pulled up from under ground when
* START falls. The settled figure is the difference over the last 11 ns before the
* sampling edge, where no gate moves, so it holds the junctions and subthreshold channels.
let ground = -(i(Vss_boot) + i(Vss_array))
let reference_from = from + 5*frame
let reference_to = to + 5*frame
meas tran frame_below avg ground from=$&from to=$&to
meas tran frame_reference avg ground from=$&reference_from to=$&reference_to
let substrate_avg = 1e6*(frame_below - frame_reference)
echo "substrate_current_avg_ua = $&substrate_avg"
meas tran sampled when v(sample)=$&half fall=1 from=$&from
meas tran reference_sampled when v(sample)=$&half fall=1 from=$&reference_from
let settled_from = sampled - 12n
let settled_to = sampled - 1n
meas tran settled_below avg ground from=$&settled_from to=$&settled_to
let settled_from = reference_sampled - 12n
let settled_to = reference_sampled - 1n
meas tran settled_reference avg ground from=$&settled_from to=$&settled_to
let settled = 1e6*(settled_below - settled_reference)
echo "substrate_current_settled_ua = $&settled"

linearize ground
let step = time[1] - time[0]
let origin = floor((first + edge)/step)
let count = floor((frame - edge)/step)
let shift = floor(5*frame/step + 0.5)
let difference = ground[origin, origin + count] - ground[origin + shift, origin + shift + count]
let substrate_peak = 1e6*vecmax(abs(difference))
echo "substrate_current_peak_ua = $&substrate_peak"
.endc
.end
