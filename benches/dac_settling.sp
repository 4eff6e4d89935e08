Gansa dac_settling: MSB step at the comparator input, array with its drivers, comparator as the load

* INCLUDES
.include ../cells/dac.spice

* MSB STEP AND ITS LOAD
.include dac_settling.cir
.end
