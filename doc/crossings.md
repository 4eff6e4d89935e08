# Crossings of the ranges

The CI corners move process, supply, temperature and the passives together. Slow is ss transistors at 1.62 V and -40 °C with high resistors and capacitors, and fast is ff at 1.98 V and 85 °C with low ones. A crossing keeps the transistors of one of these corners and moves the supply, the temperature or the passives against them. Each block's shortest bench and the whole converter were run once at three crossings, outside CI, by `make crossings`. Slow and cold needs no run of its own, because it is the slow corner.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 85 °C | low |
| ff_high_rc | ff | 1.98 V | 85 °C | high |
| ss_low_rc | ss | 1.62 V | -40 °C | low |

ff_hot_low keeps the fast corner's low resistors and capacitors, so it differs from the fast corner in supply alone. The corners are in `design/crossings.toml`, which includes the converter's configuration, so CI never runs them. The comparator, dac_settling and startup rows carry both ends of the temperature range, so those benches ran at -40 and 85 °C at every crossing.

## Runs

`make crossings` calls `signoff sim design/crossings.toml BENCH --corner ff_hot_low,ff_high_rc,ss_low_rc -j 2 --out build/crossings/BENCH` for comparator, dac_settling, sampler, headroom, startup and convert, and runs headroom once more at every crossing and at tt, slow and fast, each at -40, 27 and 85 °C, into `build/crossings/headroom_temperatures`. A run's folder is `build/crossings/BENCH/spec/BENCH/CORNER`, with `_temp_T` added where a row or the sweep sets the temperature. The target goes on past a failed run and fails at the end. Convert took about 4 minutes a crossing.

The comparator, start-up and headroom figures below come from the second `make crossings`, on commit 056d0e1, with every block they hold on the schematic. The dac_settling, sampler and convert figures come from `signoff sim design/crossings.toml convert dac_settling sampler --corner ff_hot_low,ff_high_rc,ss_low_rc` on commit 31a0aaa, with the capacitor array extracted from its layout and the 2 µm top-plate switches of the distortion fix; their run folders are named as in that command's output folder. The first run, on the schematic with estimated wire loads before the array was drawn, gave the same comparator, start-up and headroom figures. Its array figures were an MSB error of at most 0.710 mV, a y floor of -85.5 mV at worst, a largest sampler time constant of 0.217 ns and no code error. With 4 µm top-plate switches (commit 056d0e1 plus that change) convert read code 128 as 127 at ff_high_rc, which is one reason the switches are 2 µm.

## Results

Every row held at every crossing, and no block needed a change.

**Comparator** (comparator_decision, at most 4 ns)

| Crossing | Temperature | Decision (ns) | Preamp output at strobe (mV) | Preamp current (µA) | Run (schematic) |
|---|---|---|---|---|---|
| ff_hot_low | -40 °C | 1.47 | 6.54 | 77.0 | comparator/spec/comparator/ff_hot_low_temp_-40 |
| ff_hot_low | 85 °C | 1.80 | 6.41 | 109.3 | comparator/spec/comparator/ff_hot_low_temp_85 |
| ff_high_rc | -40 °C | 0.43 | 6.67 | 58.9 | comparator/spec/comparator/ff_high_rc_temp_-40 |
| ff_high_rc | 85 °C | 0.49 | 6.39 | 81.7 | comparator/spec/comparator/ff_high_rc_temp_85 |
| ss_low_rc | -40 °C | 2.76 | 7.75 | 78.8 | comparator/spec/comparator/ss_low_rc_temp_-40 |
| ss_low_rc | 85 °C | 3.36 | 8.03 | 112.1 | comparator/spec/comparator/ss_low_rc_temp_85 |

Every strobe decided correctly (wrong_decisions = 0).

**DAC settling** (msb_settling, at most 1.17 mV; bridge_floor, at least -100 mV)

| Crossing | Temperature | MSB error (mV) | Lowest y (mV) | Run (extracted array) |
|---|---|---|---|---|
| ff_hot_low | -40 °C | 0.622 | -47.8 | dac_settling/spec/dac_settling/ff_hot_low_temp_-40 |
| ff_hot_low | 85 °C | 0.641 | -45.0 | dac_settling/spec/dac_settling/ff_hot_low_temp_85 |
| ff_high_rc | -40 °C | 0.439 | -64.1 | dac_settling/spec/dac_settling/ff_high_rc_temp_-40 |
| ff_high_rc | 85 °C | 0.492 | -60.7 | dac_settling/spec/dac_settling/ff_high_rc_temp_85 |
| ss_low_rc | -40 °C | 0.232 | -45.9 | dac_settling/spec/dac_settling/ss_low_rc_temp_-40 |
| ss_low_rc | 85 °C | 0.739 | -42.1 | dac_settling/spec/dac_settling/ss_low_rc_temp_85 |

**Bias start-up** (bias_startup, at most 10 µs)

| Crossing | Temperature | Settling (µs) | Bias current (µA) | Run (schematic) |
|---|---|---|---|---|
| ff_hot_low | -40 °C | 0.230 | 10.1 | startup/spec/startup/ff_hot_low_temp_-40 |
| ff_hot_low | 85 °C | 0.219 | 14.1 | startup/spec/startup/ff_hot_low_temp_85 |
| ff_high_rc | -40 °C | 0.190 | 8.0 | startup/spec/startup/ff_high_rc_temp_-40 |
| ff_high_rc | 85 °C | 0.202 | 10.7 | startup/spec/startup/ff_high_rc_temp_85 |
| ss_low_rc | -40 °C | 0.266 | 10.3 | startup/spec/startup/ss_low_rc_temp_-40 |
| ss_low_rc | 85 °C | 0.254 | 14.5 | startup/spec/startup/ss_low_rc_temp_85 |

The settling figure is the 100 ns ramp's. The 100 µs ramp was already inside the band when it ended, at every crossing.

**Sampler** (no row)

| Crossing | Full-scale error after 115 ns (LSB) | Largest plate time constant (ns) | Spread over 0 to 1.2 V (ns) | Run (extracted array) |
|---|---|---|---|---|
| ff_hot_low | 0.0043 | 0.118 | 0.002 | sampler/spec/sampler/ff_hot_low |
| ff_high_rc | 0.0055 | 0.174 | 0.020 | sampler/spec/sampler/ff_high_rc |
| ss_low_rc | 0.0013 | 0.110 | 0.005 | sampler/spec/sampler/ss_low_rc |

**Preamp headroom** (no row, at each crossing's own temperature)

| Crossing | Tail Vds less Vdsat (V) | Pair Vds less Vdsat (V) | Output common mode (V) | Gain | Output pole (ns) | Run (schematic) |
|---|---|---|---|---|---|---|
| ff_hot_low | 0.319 | 0.344 | 0.735 | 5.43 | 0.272 | headroom/spec/headroom/ff_hot_low |
| ff_high_rc | 0.711 | 0.336 | 0.733 | 5.45 | 0.370 | headroom/spec/headroom/ff_high_rc |
| ss_low_rc | 0.164 | 0.823 | 0.488 | 6.57 | 0.350 | headroom/spec/headroom/ss_low_rc |

**Whole converter** (convert_corners, at most 1.5 LSB)

| Crossing | Code error (LSB) | Frames with the ideal code | Run (extracted array) |
|---|---|---|---|
| ff_hot_low | 0 | 10 of 10 | convert/spec/convert/ff_hot_low |
| ff_high_rc | 0 | 10 of 10 | convert/spec/convert/ff_high_rc |
| ss_low_rc | 0 | 10 of 10 | convert/spec/convert/ss_low_rc |

## Where the crossings cost margin

- The comparator is slowest at ss_low_rc and 85 °C, at 3.36 ns against 2.48 ns at the slow corner (same bench, `signoff sim design/crossings.toml comparator --corner tt,slow,fast`). The comparator holds no MIM, so in this bench the two differ only in the poly resistance. The constant-gm bias then runs 41 % more current, and the preamp's output, which is the latch's input common mode, sits at 0.74 V instead of 0.70 V at 85 °C (headroom bench), which leaves the PMOS-input latch less gate drive. This is the least margin found, 0.64 ns.
- Low supply costs the comparator more than anything else on ff. ff_hot_low decides in 1.80 ns against 0.52 ns at the fast corner.
- The sampler's largest time constant on the extracted array is 0.174 ns at ff_high_rc, and its spread over the input range 0.020 ns. Before the distortion fix widened the top-plate switches, the extracted array gave 0.105 and 0.109 ns at tt and fast against 0.120 and 0.192 ns on the schematic with estimated loads (`signoff sim signoff/gansa.toml sampler --corner tt,fast`, with and without `--schematic`). The extracted devices have the schematic's sizes and junction areas, so that difference lies in the extracted wiring capacitance, and it has not been traced further. Every spread stays well inside the 0.3 ns that case R1 of the design review allows.
- The preamp tail has its least headroom at ss_low_rc and -40 °C (0.164 V above Vdsat against 0.191 V at slow), because the low resistors raise the tail current to 78 µA.

## Well current against tail current

The preamp's pair sits in a well held one diode drop below its sources. Current that leaves the sources into that well never reaches the loads. The headroom bench prints it as well_current_ua: the diode device's channel current plus the forward source junctions of both pair devices and the diode device. At DC it equals the well sink's current. well_junction_na is the pair's own source junctions alone. The well's junction to the substrate is not in the device models and is reverse-biased, so it is not counted.

| Corner | Temperature | Tail (µA) | Well (µA) | Well share (%) | Pair junctions (nA) | Well below sources (V) |
|---|---|---|---|---|---|---|
| ff_hot_low | -40 °C | 76.3 | 0.684 | 0.90 | 0.09 | 0.515 |
| ff_hot_low | 27 °C | 93.9 | 0.737 | 0.78 | 1.55 | 0.388 |
| ff_hot_low | 85 °C | 108.6 | 0.795 | 0.73 | 8.85 | 0.276 |
| ff_high_rc | -40 °C | 58.4 | 0.580 | 0.99 | 0.07 | 0.510 |
| ff_high_rc | 27 °C | 70.7 | 0.611 | 0.86 | 1.22 | 0.380 |
| ff_high_rc | 85 °C | 81.1 | 0.652 | 0.80 | 6.89 | 0.266 |
| ss_low_rc | -40 °C | 78.3 | 0.573 | 0.73 | 1.14 | 0.585 |
| ss_low_rc | 27 °C | 96.4 | 0.611 | 0.63 | 13.72 | 0.465 |
| ss_low_rc | 85 °C | 111.5 | 0.656 | 0.59 | 59.50 | 0.356 |
| tt | -40 °C | 66.5 | 0.566 | 0.85 | 0.33 | 0.551 |
| tt | 27 °C | 81.1 | 0.605 | 0.75 | 4.48 | 0.426 |
| tt | 85 °C | 93.3 | 0.650 | 0.70 | 21.99 | 0.314 |
| slow | -40 °C | 55.3 | 0.459 | 0.83 | 0.86 | 0.577 |
| slow | 27 °C | 68.0 | 0.481 | 0.71 | 10.12 | 0.454 |
| slow | 85 °C | 78.7 | 0.513 | 0.65 | 44.15 | 0.344 |
| fast | -40 °C | 82.5 | 0.716 | 0.87 | 0.10 | 0.517 |
| fast | 27 °C | 100.0 | 0.767 | 0.77 | 1.63 | 0.390 |
| fast | 85 °C | 114.7 | 0.825 | 0.72 | 9.27 | 0.278 |

Runs (schematic) are `build/crossings/headroom_temperatures/spec/headroom/CORNER_temp_T.0`. The well takes under 1 % of the tail everywhere, and that share is set by the sink, not by the junctions. The forward junction current is largest at ss and 85 °C, not at ff, because the ss well sits further below the sources (0.356 V against 0.276 V). At ss_low_rc and 85 °C the sink carries 11 times the pair's junction current. That is still above the tenfold margin that the sink was sized for, but only just.

## Rows

`at` can set the supply and the temperature but not the resistor and capacitor corner. ff_hot_low is the fast corner at vdd = 1.62 V, so CI holds it by three project rows of `signoff/gansa.toml` at the fast corner with `at = {vdd = 1.62}` at both temperature ends: comparator_low_supply, msb_settling_low_supply and bias_startup_low_supply. The whole converter at that crossing stays here, because it would add about 4 core-minutes to CI and held with no error. ff_high_rc and ss_low_rc can only be run here.
