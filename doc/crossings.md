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

The figures below come from the third `make crossings`, on commit 1fb9c98, after the energy work cut the preamp, the bias, the strings and the logic's clocks. The comparator, dac_settling and startup tables come from the same `signoff sim` lines run again on commit 3ccac84, once the settling bench held each step for 4 µs and the preamp's bias line had its 8 pF to vdd. Because the crossings' configuration includes the converter's, those runs also took each crossing at 1.62 V for the low-supply rows, which adds ff_high_rc at 1.62 V to the three crossings (every row held there too). The sampler, headroom and converter tables were not run again. The capacitor array is extracted from its layout in the dac_settling, sampler and convert runs, and every other block is on its schematic. The second run (commit 056d0e1 for the blocks, 31a0aaa for the array) found every row held with the 80 µA preamp and the 10 µA bias. Its comparator was slowest at ss_low_rc and 85 °C, at 3.36 ns, and its tail had 0.164 V of headroom at ss_low_rc and -40 °C.

## Results

Every row held at every crossing.

**Comparator** (comparator_decision, at most 4 ns)

| Crossing | Temperature | Decision (ns) | Preamp current (µA) | Run (schematic) |
|---|---|---|---|---|
| ff_hot_low | -40 °C | 1.60 | 24.1 | comparator/spec/comparator/ff_hot_low_temp_-40 |
| ff_hot_low | 85 °C | 1.74 | 33.3 | comparator/spec/comparator/ff_hot_low_temp_85 |
| ff_high_rc | -40 °C | 0.42 | 18.0 | comparator/spec/comparator/ff_high_rc_temp_-40 |
| ff_high_rc | 85 °C | 0.46 | 24.3 | comparator/spec/comparator/ff_high_rc_temp_85 |
| ss_low_rc | -40 °C | 3.20 | 25.7 | comparator/spec/comparator/ss_low_rc_temp_-40 |
| ss_low_rc | 85 °C | 3.40 | 35.5 | comparator/spec/comparator/ss_low_rc_temp_85 |

Every strobe decided correctly (wrong_decisions = 0).

**DAC settling** (msb_settling, at most 1.17 mV; bridge_floor, at least -100 mV; settled_reference, at most 0.117 mV)

| Crossing | Temperature | MSB error (mV) | Lowest y (mV) | Reference drift (mV) | Run (extracted array) |
|---|---|---|---|---|---|
| ff_hot_low | -40 °C | 0.583 | -52.2 | 0.049 | dac_settling/spec/dac_settling/ff_hot_low_temp_-40 |
| ff_hot_low | 85 °C | 0.601 | -50.5 | 0.023 | dac_settling/spec/dac_settling/ff_hot_low_temp_85 |
| ff_high_rc | -40 °C | 0.229 | -71.1 | 0.028 | dac_settling/spec/dac_settling/ff_high_rc_temp_-40 |
| ff_high_rc | 85 °C | 0.673 | -69.5 | 0.034 | dac_settling/spec/dac_settling/ff_high_rc_temp_85 |
| ss_low_rc | -40 °C | 0.572 | -50.1 | 0.050 | dac_settling/spec/dac_settling/ss_low_rc_temp_-40 |
| ss_low_rc | 85 °C | 0.511 | -46.8 | 0.012 | dac_settling/spec/dac_settling/ss_low_rc_temp_85 |

The error is the step down at -40 °C and the step up at 85 °C, each read 12 ns after START against vx - refn at the end of the bench's 4 µs hold, and the drift is that reference's movement over the hold's last microsecond.

**Bias start-up** (bias_startup, at most 10 µs)

| Crossing | Temperature | Settling (µs) | Bias current (µA) | Run (schematic) |
|---|---|---|---|---|
| ff_hot_low | -40 °C | 5.64 | 2.32 | startup/spec/startup/ff_hot_low_temp_-40 |
| ff_hot_low | 85 °C | 4.94 | 3.15 | startup/spec/startup/ff_hot_low_temp_85 |
| ff_high_rc | -40 °C | 6.11 | 1.89 | startup/spec/startup/ff_high_rc_temp_-40 |
| ff_high_rc | 85 °C | 5.98 | 2.43 | startup/spec/startup/ff_high_rc_temp_85 |
| ss_low_rc | -40 °C | 5.71 | 2.44 | startup/spec/startup/ss_low_rc_temp_-40 |
| ss_low_rc | 85 °C | 4.88 | 3.32 | startup/spec/startup/ss_low_rc_temp_85 |

The settling figure is the 100 ns ramp's. The 100 µs ramp was already inside the band when it ended, at every crossing. Start-up took 1.6 to 2.0 µs before the preamp's 8 pF went on vbp, which the bias charges through the same 170 kΩ that sets the recovery of its kick (failure log).

**Sampler** (no row)

| Crossing | Full-scale error after 115 ns (LSB) | Largest plate time constant (ns) | Spread over 0 to 1.2 V (ns) | Run (extracted array) |
|---|---|---|---|---|
| ff_hot_low | 0.0013 | 0.118 | 0.003 | sampler/spec/sampler/ff_hot_low |
| ff_high_rc | 0.0013 | 0.203 | 0.036 | sampler/spec/sampler/ff_high_rc |
| ss_low_rc | 0.0000 | 0.109 | 0.003 | sampler/spec/sampler/ss_low_rc |

**Preamp headroom** (row preamp_pole, at most 1.5 ns, holds slow at 85 °C)

| Crossing | Temperature | Tail Vds less Vdsat (V) | Output common mode (V) | Gain | Output pole (ns) | Run (schematic) |
|---|---|---|---|---|---|---|
| ff_hot_low | -40 °C | 0.067 | 0.480 | 7.02 | 0.868 | headroom_temperatures/spec/headroom/ff_hot_low_temp_-40.0 |
| ff_hot_low | 85 °C | 0.145 | 0.713 | 7.36 | 0.911 | headroom_temperatures/spec/headroom/ff_hot_low_temp_85.0 |
| ff_high_rc | -40 °C | 0.460 | 0.476 | 7.00 | 1.404 | headroom_temperatures/spec/headroom/ff_high_rc_temp_-40.0 |
| ff_high_rc | 85 °C | 0.552 | 0.692 | 7.28 | 1.466 | headroom_temperatures/spec/headroom/ff_high_rc_temp_85.0 |
| ss_low_rc | -40 °C | 0.049 | 0.492 | 6.66 | 0.853 | headroom_temperatures/spec/headroom/ss_low_rc_temp_-40.0 |
| ss_low_rc | 85 °C | 0.113 | 0.730 | 7.20 | 0.887 | headroom_temperatures/spec/headroom/ss_low_rc_temp_85.0 |

**Whole converter** (convert_corners, at most 1.5 LSB)

| Crossing | Code error (LSB) | Run (extracted array) |
|---|---|---|
| ff_hot_low | 0 | convert/spec/convert/ff_hot_low |
| ff_high_rc | 0 | convert/spec/convert/ff_high_rc |
| ss_low_rc | 0 | convert/spec/convert/ss_low_rc |

## Where the crossings cost margin

- The comparator is slowest at ss_low_rc and 85 °C, at 3.40 ns against 2.62 ns at the slow corner, the least margin found (0.60 ns). The low resistors raise the constant-gm bias current, and the preamp's output, which is the latch's input common mode, sits higher, which leaves the PMOS-input latch less gate drive.
- The preamp tail has its least headroom at ss_low_rc and -40 °C, 0.049 V above Vdsat against 0.087 V at slow, because its L 4 µm fingers need about 0.19 V of Vdsat at the low resistors' current. No row holds it. The comparator and the converter still decide correctly there.
- The output pole is slowest at ff_high_rc, 1.47 ns at 85 °C, where the high resistors raise the loads. preamp_pole holds the slow corner at 85 °C (1.42 ns), so this crossing takes 0.04 ns more than the row sees.
- The MSB step is largest at ff_high_rc and 85 °C, 0.67 mV for the step up against 0.58 mV at the slow corner, where the high capacitors slow the array.
- Low supply costs the comparator more than anything else on ff. ff_hot_low decides in 1.74 ns against 0.51 ns at the fast corner.
- The sampler's largest time constant on the extracted array is 0.203 ns at ff_high_rc, and its spread over the input range 0.036 ns, well inside the 0.3 ns that case R1 of the design review allows.

## Well current against tail current

The preamp's pair sits in a well held one diode drop below its sources. Current that leaves the sources into that well never reaches the loads. The headroom bench prints it as well_current_ua: the diode device's channel current plus the forward source junctions of both pair devices and the diode device. At DC it equals the well sink's current. well_junction_na is the pair's own source junctions alone. The well's junction to the substrate is not in the device models and is reverse-biased, so it is not counted.

| Corner | Temperature | Tail (µA) | Well (µA) | Well share (%) | Pair junctions (nA) | Well below sources (V) |
|---|---|---|---|---|---|---|
| ff_hot_low | -40 °C | 23.7 | 0.464 | 1.96 | 0.04 | 0.502 |
| ff_hot_low | 27 °C | 28.8 | 0.441 | 1.53 | 0.58 | 0.365 |
| ff_hot_low | 85 °C | 32.9 | 0.430 | 1.31 | 2.94 | 0.243 |
| ff_high_rc | -40 °C | 17.6 | 0.392 | 2.22 | 0.03 | 0.496 |
| ff_high_rc | 27 °C | 21.1 | 0.361 | 1.71 | 0.45 | 0.355 |
| ff_high_rc | 85 °C | 23.9 | 0.343 | 1.43 | 2.21 | 0.231 |
| ss_low_rc | -40 °C | 25.3 | 0.410 | 1.62 | 0.54 | 0.573 |
| ss_low_rc | 27 °C | 30.7 | 0.394 | 1.28 | 5.71 | 0.445 |
| ss_low_rc | 85 °C | 35.2 | 0.387 | 1.10 | 23.39 | 0.330 |
| tt | -40 °C | 20.9 | 0.396 | 1.89 | 0.15 | 0.538 |
| tt | 27 °C | 25.0 | 0.371 | 1.48 | 1.73 | 0.403 |
| tt | 85 °C | 28.5 | 0.359 | 1.26 | 7.62 | 0.283 |
| slow | -40 °C | 18.0 | 0.336 | 1.87 | 0.42 | 0.566 |
| slow | 27 °C | 21.7 | 0.313 | 1.44 | 4.25 | 0.435 |
| slow | 85 °C | 24.8 | 0.301 | 1.22 | 17.29 | 0.318 |
| fast | -40 °C | 25.0 | 0.475 | 1.90 | 0.04 | 0.503 |
| fast | 27 °C | 29.9 | 0.450 | 1.51 | 0.60 | 0.366 |
| fast | 85 °C | 33.9 | 0.438 | 1.29 | 3.02 | 0.244 |

Runs (schematic) are `build/crossings/headroom_temperatures/spec/headroom/CORNER_temp_T.0`. The well takes under 2.5 % of the tail everywhere, and that share is set by the sink, not by the junctions. The forward junction current is largest at ss and 85 °C, because the ss well sits further below the sources. At ss_low_rc and 85 °C the sink carries 17 times the pair's junction current, above the tenfold margin that it was sized for.

## Rows

`at` can set the supply and the temperature but not the resistor and capacitor corner. ff_hot_low is the fast corner at vdd = 1.62 V, so CI holds it by project rows of `signoff/gansa.toml` at the fast corner with `at = {vdd = 1.62}` at both temperature ends: comparator_low_supply, msb_settling_low_supply, settled_reference_low_supply and bias_startup_low_supply. The two settling rows also hold typical transistors at 1.62 V. The whole converter at that crossing stays here, because it would add about 4 core-minutes to CI and held with no error. ff_high_rc and ss_low_rc can only be run here.
