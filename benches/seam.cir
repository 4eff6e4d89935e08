* SEAM OF THE BRIDGE
* vx floats once sample falls, held near Vcom by the MSB plate at vref. With every
* plate at ground it sat near 0 V and drifted by 2.9 mV in 65 ns at tt.
* The MSB unit's plate (bit 4) is stepped to vref and back, then the four LSB plates
* together. The two steps of vx give the LSB section's weight against the MSB unit.
.param period = {1/26e6}
.param edge = 100p

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10
Vin vin_source 0 {vref/2}
Rin vin_source vin 100

* FRAME CONTROLS
Vsample sample 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0)
Vstart start 0 pwl(0 {vdd} 120n {vdd} {120n + edge} 0)
Vb4 b4 0 pwl(0 0 200n 0 {200n + edge} {vdd} 280n {vdd} {280n + edge} 0)
Vlsb lsb 0 pwl(0 0 360n 0 {360n + edge} {vdd})

* ARRAY WITH ITS SWITCHES, REFERENCES, TRIM AT ZERO
Xboot vdd 0 vin start boot bootstrap
Xdac vdd 0 vin vref start 0 vdd 0 0 0 b4 lsb lsb lsb lsb boot track vx y dac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 0 0 0 0 0 0 0 refn trim_array

* LOAD: THE PREAMP, ITS LATCH HELD IN RESET
Xbias vdd 0 vbp bias
Xpre vdd 0 vx refn vbp outp outn preamp
Xlatch vdd 0 outp outn vdd above decision latch
Cabove above 0 5f
Cdecision decision 0 5f

* DRAWN SIZES AT THIS CORNER
* Unconnected copies of the unit and the bridge give their capacitance at the corner.
Xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
Runit unit_top 0 1G
Xbridge bridge_top 0 sky130_fd_pr__cap_mim_m3_1 W={bridge_w} L={bridge_l} MF=1
Rbridge bridge_top 0 1G

* ACCURACY
.param reltol = 1e-5
.options reltol={reltol} vntol=1e-8
.control
set num_threads=1
save vx y
tran 0.1n 440n 0 0.5n

* STEPS OF VX
meas tran unit_before find v(vx) at=195n
meas tran unit_after find v(vx) at=275n
meas tran lsb_before find v(vx) at=355n
meas tran lsb_after find v(vx) at=435n
let unit_step = unit_after - unit_before
let lsb_step = lsb_after - lsb_before
let seam = 16*lsb_step/unit_step - 15
let unit_step_mv = 1000*unit_step
let lsb_step_mv = 1000*lsb_step
echo "unit_step_mv = $&unit_step_mv"
echo "lsb_section_step_mv = $&lsb_step_mv"
echo "seam_error_lsb = $&seam"

* CAPACITANCES
let cu = 1e15*@c.xunit.c1[capacitance]
let cb = 1e15*@c.xbridge.c1[capacitance]
echo "cu_ff = $&cu"
echo "cb_ff = $&cb"
.endc
.end
