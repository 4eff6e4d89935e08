Gansa preamp headroom, gain and output pole with both inputs at Vcom

Vbias vdd_bias 0 {vdd}
Vpre vdd_pre 0 {vdd}
Xbias vdd_bias 0 vbp bias
Xpre vdd_pre 0 inp inn vbp outp outn preamp
* Latch held in reset as the load, as between strobes.
Xlatch vdd_pre 0 outp outn vdd_pre q qb latch

* INPUTS AT VCOM
Vinp inp_source 0 DC {vref/2} AC 0.5
Rinp inp_source inp 1k
Cinp inp 0 0.65p
Vinn inn_source 0 DC {vref/2} AC -0.5
Rinn inn_source inn 1k
Cinn inn 0 0.9p

.control
set num_threads=1
op

* TAIL AND PAIR
let tail_vds = v(vdd_pre) - v(xpre.vs)
let tail_vdsat = @m.xpre.xt.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin = tail_vds - tail_vdsat
let pair_vds = v(xpre.vs) - (v(outp) + v(outn))/2
let pair_vdsat = @m.xpre.xpa.msky130_fd_pr__pfet_01v8[vdsat]
let pair_margin = pair_vds - pair_vdsat
let output_cm = (v(outp) + v(outn))/2
echo "tail_vds = $&tail_vds"
echo "tail_vdsat = $&tail_vdsat"
echo "tail_margin = $&tail_margin"
echo "pair_vds = $&pair_vds"
echo "pair_vdsat = $&pair_vdsat"
echo "pair_margin = $&pair_margin"
echo "output_cm = $&output_cm"

* WELL
let well_forward = v(xpre.vs) - v(xpre.nw)
let junction_na = abs(@m.xpre.xpa.msky130_fd_pr__pfet_01v8[ibs] + @m.xpre.xpb.msky130_fd_pr__pfet_01v8[ibs])*1e9
let sink_na = @m.xpre.xwn.msky130_fd_pr__nfet_01v8[id]*1e9
echo "well_forward = $&well_forward"
echo "well_junction_na = $&junction_na"
echo "well_sink_na = $&sink_na"

* TAIL AGAINST WELL CURRENT
* The well takes the diode device's current and the forward source junctions, all
* of which leave vs without reaching the loads.
let tail_current = abs(@m.xpre.xt.msky130_fd_pr__pfet_01v8[id])*1e6
let well_junction = @m.xpre.xpa.msky130_fd_pr__pfet_01v8[ibs] + @m.xpre.xpb.msky130_fd_pr__pfet_01v8[ibs] + @m.xpre.xwp.msky130_fd_pr__pfet_01v8[ibs]
let well_current = (abs(@m.xpre.xwp.msky130_fd_pr__pfet_01v8[id]) + abs(well_junction))*1e6
echo "tail_current_ua = $&tail_current"
echo "well_current_ua = $&well_current"

* GAIN AND OUTPUT POLE
* Taken pin to pin, so the source RC does not enter the pole.
ac dec 50 1e6 1e10
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
let gain_dc = gain[0]
meas ac f_pole when gain=gain_dc/sqrt(2) fall=1
let pole_ns = 1e9/(2*pi*f_pole)
echo "preamp_gain = $&gain_dc"
echo "pole_ns = $&pole_ns"
.endc
.end
