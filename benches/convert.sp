Gansa convert: DC inputs at code centres through the whole converter on transistors

* INCLUDES
.include ../cells/gansa.spice
.include ../cells/gansa_analog.spice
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

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* CLOCK AND RESET
Vclk clk_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {high - edge} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 5f

* INPUT
* vin sweeps the range during reset, so the first valid code also shows that a
* sample taken with an uncharged bootstrap never reaches the output. Each code
* centre is held from the middle of one conversion to the middle of the next.
Vin vin_source 0 pwl(0 0 300n {vref} 600n {2.5*lsb}
+ {first} {2.5*lsb}   {first + edge} {63.5*lsb}
+ {first + 1*frame} {63.5*lsb}  {first + 1*frame + edge} {64.5*lsb}
+ {first + 2*frame} {64.5*lsb}  {first + 2*frame + edge} {127.5*lsb}
+ {first + 3*frame} {127.5*lsb} {first + 3*frame + edge} {128.5*lsb}
+ {first + 4*frame} {128.5*lsb} {first + 4*frame + edge} {255.5*lsb}
+ {first + 5*frame} {255.5*lsb} {first + 5*frame + edge} {256.5*lsb}
+ {first + 6*frame} {256.5*lsb} {first + 6*frame + edge} {383.5*lsb}
+ {first + 7*frame} {383.5*lsb} {first + 7*frame + edge} {384.5*lsb}
+ {first + 8*frame} {384.5*lsb} {first + 8*frame + edge} {509.5*lsb})
Rin vin_source vin 100

* CONVERTER
* y starts away from its tracking level: codes must be right from the first valid frame.
Xdut vdd 0 vin vref clk rst_n 0 0 0 0 0 0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid gansa
.ic v(xdut.xanalog.y)=0.9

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
save vdd vref_source valid code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.1n 6.5u

* CODES
* The k-th valid pulse carries the k-th input. A first valid before 43 periods would
* carry the frame sampled with the uncharged bootstrap, so it counts as a full-scale error.
compose ideal values 2 63 64 127 128 255 256 383 384 509
let half = v(vdd)[0]/2
let lsb_mv = 1000*v(vref_source)[0]/512
let worst = 0
let k = 1
while k <= 10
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
  let error = abs(code - want)
  if k eq 1
    if valid_at lt 1.65u
      let error = 512
    end
  end
  if error gt worst
    let worst = error
  end
  let input_mv = (want + 0.5)*lsb_mv
  echo "frame $&k input_mv $&input_mv ideal $&want code $&code"
  let k = k + 1
end
echo "code_error_lsb = $&worst"
.endc
.end
