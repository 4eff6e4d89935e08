* WHOLE CONVERTER OF THE AGREEMENT BENCH
* The converter on transistors with the logic in d_cosim, as the convert bench runs it.
* The bench writes vin and the control block: the levels are held from the middle of
* one conversion to the middle of the next.
.param period = {1/26e6}
.param high = {0.45*period}
.param edge = 0.3n
.param release = {20.75*period}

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
.param reltol = 1e-3
.options reltol={reltol}
