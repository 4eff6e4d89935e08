Gansa sine: a coherent near-Nyquist sine through the whole converter on transistors

* INCLUDES
.include ../cells/gansa.spice
.include ../cells/gansa_analog.spice
.include ../cells/dac.spice
.include ../cells/gansa_logic.spice

* PARAMETERS
.param period = {1/26e6}
.param frame = {13*period}
.param high = {0.45*period}
.param edge = 0.3n
.param release = {20.75*period}
.param samples = 128
.param cycles = 63                      $ 984.4 kHz, coherent in 128 frames
.param frequency = {cycles/(samples*frame)}
.param amplitude = {0.891251*vref/2}    $ -1 dBFS
.csparam samples = {samples}
.csparam cycles = {cycles}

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
Vin vin_source 0 sin({vref/2} {amplitude} {frequency})
Rin vin_source vin 100

* CONVERTER
Xdut vdd 0 vin vref clk rst_n 0 0 0 0 0 0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid gansa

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
* A near-Nyquist sine at fast moved 37 of 192 codes by one LSB between reltol 1e-3 and 1e-4
* (design review, case F5). 1e-4 against 1e-5 has not been run.
.param reltol = 1e-4
.options reltol={reltol}

.control
set num_threads=1
save vdd valid code8 code7 code6 code5 code4 code3 code2 code1 code0
let stop = 1.7u + (samples + 0.6)*13/26e6
tran 0.1n $&stop

* CODES
* One line a valid frame, read 19 ns into its valid clock.
let half = v(vdd)[0]/2
echo "sine record $&samples frames $&cycles cycles"
let k = 1
while k <= samples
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
  echo "sine frame $&k code $&code"
  let k = k + 1
end
.endc
.end
