Gansa tracking: held samples of a near-Nyquist and a slow sine through the front end

* INCLUDES
.include ../cells/dac.spice

* PARAMETERS
.param period = {1/26e6}
.param frame = {13*period}
.param delay = 0.7n                     $ clock edge to frame controls, as the logic places them
.param warmup = 2                       $ frames that charge the bootstrap and settle Vcom
.param frames = 64
.param cycles = 31                      $ 968.75 kHz, coherent in 64 frames
.param step = 0.2n                      $ 0.5 ns moved held samples by up to 0.06 mV
.param frequency = {cycles/(frames*frame)}
.param amplitude = {0.891251*vref/2}    $ -1 dBFS
.param lsb = {vref/512}
.csparam warmup = {warmup}
.csparam frames = {frames}
.csparam frame = {frame}
.csparam period = {period}
.csparam delay = {delay}
.csparam step = {step}

* SWAPS
* Each swap puts an ideal part in place of one suspect, and every one is off in the product:
*   swap = 1  vcom from an ideal source
*   swap = 2  boot held at vin + vdd while START is high
*   swap = 3  latch held in reset
*   swap = 4  the readout's charge left on vx, so that every frame starts as if the one
*             before had sampled mid-scale
* A track_fall above zero drives the switch gates with an ideal falling edge of that length,
* track_lag after the sample edge. A swapped run converts the near-Nyquist sine alone, as
* does sines = 1.
.param swap = 0
.param track_fall = 0
.param track_lag = 0.15n
.param sines = {swap == 0 && track_fall == 0 ? 2 : 1}
.csparam sines = {sines}

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* INPUT
Vin vin_source 0 sin({vref/2} {amplitude} {frequency})
Rin vin_source vin 100

* CLOCK AND FRAME CONTROLS
* Clock 12 of each frame starts at a multiple of the frame. The controls move with 100 ps
* edges, as the logic's bridges drive them.
Vclk clk_source 0 pulse({swap == 3 ? vdd : 0} {vdd} 0 0.3n 0.3n {0.45*period - 0.3n} {period})
Rclk clk_source clk 50
Vsample sample 0 pulse(0 {vdd} {delay} 100p 100p {3*period - 100p} {frame})
Vstart start 0 pulse(0 {vdd} {delay} 100p 100p {4*period - 100p} {frame})
Vstep trim_step 0 pulse(0 {vdd} {3.45*period + delay} 100p 100p {9.55*period - 100p} {frame})
Vstop stop 0 pulse(0 {vdd} {delay} 100p 100p {period - 100p} {frame})

* BITS
* The MSB trial stands from START falling to clock 11. In clocks 11 and 12 the bits hold
* the ideal code of the sample, so that the next frame starts from the array that a
* conversion leaves.
Vlast last 0 pulse(0 1 {12*period + delay} 100p 100p {2*period - 100p} {frame})
Bindex index 0 V = floor((time - {4*period})/{frame})
Bideal ideal 0 V = {vref/2} + {amplitude}*sin({6.283185307*frequency}*(v(index)*{frame} + {3*period + delay}))
Bcode code 0 V = floor(max(0, min(511, v(ideal)/{lsb}))) + 0.5
Bb8 b8 0 V = {vdd}*(1 - v(last) + v(last)*(floor(v(code)/256) - 2*floor(v(code)/512)))
Bb7 b7 0 V = {vdd}*v(last)*(floor(v(code)/128) - 2*floor(v(code)/256))
Bb6 b6 0 V = {vdd}*v(last)*(floor(v(code)/64) - 2*floor(v(code)/128))
Bb5 b5 0 V = {vdd}*v(last)*(floor(v(code)/32) - 2*floor(v(code)/64))
Bb4 b4 0 V = {vdd}*v(last)*(floor(v(code)/16) - 2*floor(v(code)/32))
Bb3 b3 0 V = {vdd}*v(last)*(floor(v(code)/8) - 2*floor(v(code)/16))
Bb2 b2 0 V = {vdd}*v(last)*(floor(v(code)/4) - 2*floor(v(code)/8))
Bb1 b1 0 V = {vdd}*v(last)*(floor(v(code)/2) - 2*floor(v(code)/4))
Bb0 b0 0 V = {vdd}*v(last)*(floor(v(code)) - 2*floor(v(code)/2))

* FRONT END, TRIM AT ZERO
Xclock vdd 0 clk clk_latch clk_logic clock_buffer
Clogic clk_logic 0 100f
Xbias vdd 0 vbp bias
Xboot vdd 0 vin start boot bootstrap
Xdac vdd 0 vin vref start stop b8 b7 b6 b5 b4 b3 b2 b1 b0 boot track vx y dac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 trim_step 0 0 0 0 0 0 refn trim_array
Xpre vdd 0 vx refn vbp outp outn preamp
Xlatch vdd 0 outp outn clk_latch decision comp latch
Ccomp comp 0 5f
Cdecision decision 0 5f

* SWAPPED-IN IDEAL PARTS
* The swap is chosen in the resistor values, because ngspice misreads a conditional in braces
* inside a B source.
Vcom_ideal vcom_ideal 0 {vref/2}
Rcom_ideal vcom_ideal vcom {swap == 1 ? 1 : 1e12}
Vtrack_ideal track_ideal 0 pulse(0 {vdd} {delay + track_lag} 100p {max(track_fall, 10p)}
+ {3*period - 100p} {frame})
Rtrack_ideal track_ideal track {track_fall > 0 ? 10 : 1e12}
Bboot_ideal boot_ideal 0 V = (v(vin) + v(vdd))*v(start)/v(vdd)
Rboot_ideal boot_ideal boot {swap == 2 ? 10 : 1e12}

* READOUT
* From clock 4 to clock 9 a conductance pulls vx onto refn. The charge that it carries
* is the held sample at the comparator's decision level, so the nonlinear gate capacitance
* on vx, which the conversion never sees, stays out of it. It is read from a 1 pF store,
* which the simulator integrates as it does the circuit, and not by integrating the current
* over the print steps. In clock 10 the same charge is returned from the store, because
* the next frame's kick on Vcom depends on what vx holds.
Vread read 0 pulse(0 1 {5*period} 1n 1n {6*period - 1n} {frame})
Vback back 0 pulse(0 {swap == 4 ? 0 : 1} {11*period + 1n} 1n 1n {period - 3n} {frame})
Vmeter vx meter 0
Bread meter 0 I = 1m*v(read)*(v(meter) - v(refn))
Bback meter 0 I = 1m*v(back)*v(store)
Fstore store 0 Vmeter 1
Cstore store 0 1p
Rstore store 0 1e12

.control
set num_threads=1
save vdd sample vin_source vx refn vcom track store
let stop_time = (warmup + frames)*frame

let run = 0
while run < sines
  if run eq 0
    set sine = nyquist
  else
    set sine = slow
    alterparam cycles = 1
    reset
  end
  tran $&step $&stop_time 0 $&step

  * TOP-PLATE SWITCH GATE
  let origin = warmup*frame
  let t_edge = origin + 3*period
  let upper = 0.9*v(vdd)[0]
  let middle = 0.5*v(vdd)[0]
  let lower = 0.1*v(vdd)[0]
  meas tran sample_fall when v(sample)=$&middle fall=1 from=$&t_edge
  meas tran track_upper when v(track)=$&upper fall=1 from=$&t_edge
  meas tran track_middle when v(track)=$&middle fall=1 from=$&t_edge
  meas tran track_lower when v(track)=$&lower fall=1 from=$&t_edge
  let track_fall_ns = 1e9*(track_lower - track_upper)
  let track_delay_ns = 1e9*(track_middle - sample_fall)
  echo "$sine track fall_ns $&track_fall_ns delay_ns $&track_delay_ns"

  * HELD SAMPLES
  * The input is read at the nominal sampling instant, the sample edge.
  echo "$sine record $&frames frames"
  let k = 0
  while k < frames
    let origin = (warmup + k)*frame
    let t_sample = origin + 3*period + delay
    let t_held = origin + 5*period - 1n
    let t_from = origin + 5*period
    let t_to = origin + 11*period
    meas tran input find v(vin_source) at=$&t_sample
    meas tran common find v(vcom) at=$&t_sample
    meas tran held_x find v(vx) at=$&t_held
    meas tran held_n find v(refn) at=$&t_held
    meas tran stored_from find v(store) at=$&t_from
    meas tran stored_to find v(store) at=$&t_to
    let t_left = origin + 12*period
    meas tran left find v(store) at=$&t_left
    let input_mv = 1000*input
    let common_mv = 1000*common
    let difference_mv = 1000*(held_x - held_n)
    let charge_fc = 1e3*(stored_from - stored_to)
    let left_fc = 1e3*left
    echo "$sine frame $&k input_mv $&input_mv vcom_mv $&common_mv difference_mv $&difference_mv charge_fc $&charge_fc left_fc $&left_fc"
    let k = k + 1
  end
  let run = run + 1
end
.endc
.end
