Gansa sampler: R(vin) of the bootstrapped sampler over the input range, and full-scale tracking

* INCLUDES
.include ../cells/dac.spice

* PARAMETERS
.param lsb = {vref/512}
.param dwell = 150n                   $ one level, then a 10 mV step on top of it

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10

* INPUT
* Full scale from the first instant, while the plates are still grounded. Tracking starts
* at 40 ns, after a hold that charges the bootstrap. Then seven levels with their steps.
Vin vin_source 0 pwl(0 {vref} 200n {vref}
+ {200n + 0*dwell} 0      {200n + 0.5*dwell} 0      {200n + 0.5*dwell + 100p} 10m
+ {200n + 1*dwell} 0.2    {200n + 1.5*dwell} 0.2    {200n + 1.5*dwell + 100p} 0.21
+ {200n + 2*dwell} 0.4    {200n + 2.5*dwell} 0.4    {200n + 2.5*dwell + 100p} 0.41
+ {200n + 3*dwell} 0.6    {200n + 3.5*dwell} 0.6    {200n + 3.5*dwell + 100p} 0.61
+ {200n + 4*dwell} 0.8    {200n + 4.5*dwell} 0.8    {200n + 4.5*dwell + 100p} 0.81
+ {200n + 5*dwell} 1.0    {200n + 5.5*dwell} 1.0    {200n + 5.5*dwell + 100p} 1.01
+ {200n + 6*dwell} 1.19   {200n + 6.5*dwell} 1.19   {200n + 6.5*dwell + 100p} 1.2)
Rin vin_source vin 100

* CONTROLS
Vstart start 0 pwl(0 0 40n 0 40.1n {vdd})
Vsample sample 0 pwl(0 0 40n 0 40.1n {vdd})

* ARRAY WITH ITS LOADS
Xboot vdd 0 vin start boot bootstrap
Xdac vdd 0 vin vref start 0 0 0 0 0 0 0 0 0 0 boot track vx y dac
Xtop vdd 0 sample vcom vx refn track sample_switch
Xvcom vref 0 vcom vcom_divider
Xtaps vref 0 t1 t2 trim_divider
Xtrim vdd 0 t1 t2 0 0 0 0 0 0 0 refn trim_array
Xbias vdd 0 vbp bias
Xpre vdd 0 vx refn vbp outp outn preamp
* Latch held in reset as the preamp's load, as between strobes.
Xlatch vdd 0 outp outn vdd q qb latch

.control
set num_threads=1
save vin_source xdac.xarray.p8
tran 0.02n 1.25u

* FULL-SCALE STEP
* 115 ns of tracking, three clocks, from grounded plates to vref
meas tran plate_end find v(xdac.xarray.p8) at=155n
let fullscale_error = abs(plate_end - 1.2)/(1.2/512)
echo "fullscale_error_lsb = $&fullscale_error"

* TIME CONSTANT AT EACH LEVEL
* 63 % of the 10 mV step on the 16-unit plate; R(vin) = tau / C
let taus = vector(7)
let k = 0
while k < 7
  let t_step = 200n + (k + 0.5)*150n + 50p
  meas tran plate_base find v(xdac.xarray.p8) at=$&t_step
  let target = plate_base + 0.00632
  meas tran plate_tau when v(xdac.xarray.p8)=$&target td=$&t_step
  let taus[k] = plate_tau - t_step
  let k = k + 1
end
let tau_ps = taus*1e12
print tau_ps
let spread = (vecmax(taus) - vecmin(taus))*1e9
let slowest = vecmax(taus)*1e9
echo "tau_max_ns = $&slowest"
echo "tau_spread_ns = $&spread"
.endc
.end
