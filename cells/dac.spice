* The array with its plate decoders: every slice's controls into the drawn cdac
.subckt dac vdd vss vin vref start stop b8 b7 b6 b5 b4 b3 b2 b1 b0 boot track vx y

* MSB DECODERS
* The MSB section and the extra unit sample vin. The LSB plates and y stay at ground
* while tracking, so y swings between about 0 and 0.9 V and never below ground.
Xd8 vdd vss start stop b8 startb8 ref8 low8 plate_decoder
Xd7 vdd vss start stop b7 startb7 ref7 low7 plate_decoder
Xd6 vdd vss start stop b6 startb6 ref6 low6 plate_decoder
Xd5 vdd vss start stop b5 startb5 ref5 low5 plate_decoder
Xd4 vdd vss start stop b4 startb4 ref4 low4 plate_decoder
Xdx vdd vss start stop vss startbx refx lowx plate_decoder

* LSB DECODERS
* START tied low: the plate goes to ground while tracking, then follows its bit.
Xd3 vdd vss vss stop b3 startb3 ref3 low3 plate_decoder
Xd2 vdd vss vss stop b2 startb2 ref2 low2 plate_decoder
Xd1 vdd vss vss stop b1 startb1 ref1 low1 plate_decoder
Xd0 vdd vss vss stop b0 startb0 ref0 low0 plate_decoder

* ARRAY
Xarray vdd vss vin vref boot track
+ startb8 startb7 startb6 startb5 startb4 startbx
+ ref8 ref7 ref6 ref5 ref4 refx ref3 ref2 ref1 ref0
+ low8 low7 low6 low5 low4 lowx low3 low2 low1 low0 vx y cdac

* ESTIMATED WIRE LOAD
* vx from the drawn array to the sample switch and the preamp. y never leaves the array.
Cwx vx vss 40f
.ends
