Gansa cdac_settling: MSB step at the comparator input, drawn array with its drivers, comparator as the load

* INCLUDES
* The drawn array's own configuration lists cdac alone, so every other block comes from
* its schematic here, and the dac block joins them to the array as in the converter.
.include ../cells/plate_decoder.spice
.include ../cells/bootstrap.spice
.include ../cells/sample_switch.spice
.include ../cells/vcom_divider.spice
.include ../cells/trim_divider.spice
.include ../cells/trim_array.spice
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/clock_buffer.spice
.include ../cells/latch.spice
.include ../cells/dac.spice

* MSB STEP AND ITS LOAD
.include dac_settling.cir
.end
