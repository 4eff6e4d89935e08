# The stock global route step puts the clock back without its waveform after
# writing updated_clks.sdc, so the SDC is read again before 5_1_grt.sdc is written.
source $::env(GANSA_SDC)
set_propagated_clock [all_clocks]
