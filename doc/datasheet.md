# Gansa datasheet

Gansa is a 9-bit, 2 MS/s single-ended SAR ADC hard macro on SKY130 with production offset trim. The input is sampled on the bottom plates of a split capacitor array, five MSB bits bridged to four LSB bits, with single-reference switching, and a PMOS-input preamp and StrongARM latch take each decision at Vcom. A 6-bit capacitor array on the preamp's reference input trims the offset from static pins. It runs from 1.62 to 1.98 V over -40 to 85 °C, takes a 1.2 V reference and a 26 MHz clock, and converts in 13 clocks. The input spans 0 to 1.2 V, so 1 LSB is 2.34 mV.

Every figure below comes from the whole `signoff run` of `signoff/gansa.toml` in CI (`.ci/run` on a clean clone with an empty HOME) at commit ab6b454, 26 December 2026, unless another run is named. Its source is given as in the table: the whole converter or a block on transistors with the capacitor array extracted from its layout (capacitance only) and the other blocks on their schematics, the real-number model with parameters measured on those transistors, or the logic's own benches.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V reference |
| vin | input | 0 to 1.2 V, single-ended; converted without harm from vdd - 1.98 V to 1.6 V (Inputs outside the range) |
| clk | input | 26 MHz, 45 to 55 % duty |
| rst_n | input | reset, asserted asynchronously, released through two flip-flops on clk |
| trim[5:0] | input | offset trim, sign-magnitude, trim[5] is the sign |
| code[8:0] | output | last result, MSB first |
| valid | output | high for one clock when code is new |

## Frame timing

Every edge is a rising clock edge except the comparator strobe, which is the falling edge.

| Clock | Action |
|---|---|
| 12 | STOP, START and sample rise: the MSB section and the extra unit track vin, the LSB plates and the bridge node are held at ground |
| 0, 1 | Tracking. code and valid show the last result during clock 0 |
| 2 | sample falls: this edge is the sampling instant. The trim step follows on the falling edge |
| 3 | START falls: MSB plate to vref, every other plate to ground. Bit 8 is decided on the falling edge |
| 4 to 11 | Each edge loads the last decision and sets the next trial bit |

After reset is released the first frame is converted but not marked valid. The first valid code appears on the 28th rising edge after release.

## Performance

Min and max are over the corners (tt; slow, ss at 1.62 V and -40 °C with high passives; fast, ff at 1.98 V and 85 °C with low passives), both temperature ends where a row asks for them, and the fixed-seed mismatch samples of the rows that have them. Typical is the median at tt. The table is written by `tools/datasheet_table.py` from that run's `spec/values.csv` (`make datasheet`).

| Row | Limit | Min | Typical | Max | Unit | Runs | Source |
|---|---|---|---|---|---|---|---|
| DC codes against ideal, whole converter on transistors, typical alone | at most 1.5 | 0 | 0 | 0 | LSB | 1 | extracted array, other blocks schematic |
| DC codes against ideal, whole converter on transistors, every corner | at most 1.5 | 0 | 0 | 0 | LSB | 3 | extracted array, other blocks schematic |
| Comparator decision at 1.17 mV overdrive, no mismatch, transistors | at most 4 | 0.4457 | 0.869 | 2.485 | ns | 6 | schematic |
| MSB step error at the comparator input 12 ns after the step, extracted array | at most 1.17 | 0.2701 | 0.6105 | 0.7547 | mV | 6 | extracted array, other blocks schematic |
| Average VDD current while converting, reference charge excluded | at most 300 | 110.3 | 110.3 | 110.3 | uA | 1 | extracted array, other blocks schematic |
| Average Vref current while converting, reported | printed | 32.02 | 32.02 | 32.02 | uA | 1 | extracted array, other blocks schematic |
| Self-biased reference within 5% of its final current after the supply ramp | at most 10 | 0.1647 | 0.2183 | 0.2965 | us | 6 | schematic |
| Offset over supply and temperature after a trim found at 27 C and 1.8 V, transistors with mismatch | at most 1.5 | 0.0938 | 0.1875 | 0.3281 | LSB | 18 | extracted array, other blocks schematic |
| SNDR at -1 dBFS near Nyquist, model with fixed-seed mismatch | at least 49.9 | 53.58 | 54.07 | 54.18 | dB | 30 | model, parameters from the extracted array |
| SNDR at -1 dBFS near Nyquist at typical, model | at least 52 | 53.91 | 54.07 | 54.18 | dB | 10 | model, parameters from the extracted array |
| Largest DNL, model with fixed-seed mismatch and extracted bridge | at most 0.5 | 0.1063 | 0.1517 | 0.273 | LSB | 30 | model, parameters from the extracted array |
| Smallest DNL, model with fixed-seed mismatch and extracted bridge | at least -0.5 | -0.3029 | -0.1968 | -0.1361 | LSB | 30 | model, parameters from the extracted array |
| Largest endpoint-fit INL, model with fixed-seed mismatch and extracted bridge | at most 1 | 0.1368 | 0.2158 | 0.2697 | LSB | 30 | model, parameters from the extracted array |
| Smallest endpoint-fit INL, model with fixed-seed mismatch and extracted bridge | at least -1 | -0.3254 | -0.1933 | -0.1421 | LSB | 30 | model, parameters from the extracted array |
| Largest INL against the ideal transfer, printed | printed | -2.424 | 0.5985 | 2.106 | LSB | 30 | model, parameters from the extracted array |
| Model and transistor codes on the same DC inputs | at most 1 | 0 | 0 | 0 | LSB | 3 | model and transistors, extracted array |
| Self-checking SAR bench around the model, failed conversions | at most 0 | 0 | 0 | 0 |  | 1 | RTL on the ideal model, Icarus |
| Unknown outputs after reset, Icarus | at most 0 | 0 | 0 | 0 |  | 1 | RTL on the ideal model, Icarus |
| Worst setup slack at the slow and fast Liberty corners with 5% derate | at least 0 | 0.1652 | 0.1652 | 0.1652 | ns | 1 | routed logic, OpenROAD |
| Worst hold slack at the slow and fast Liberty corners with 5% derate | at least 0 | 0.1419 | 0.1419 | 0.1419 | ns | 1 | routed logic, OpenROAD |
| Routing and antenna violations of the hardened SAR logic | at most 0 | 0 | 0 | 0 |  | 1 | routed logic, OpenROAD |
| Lowest bridge node voltage, full-scale input, so that the off y switch never conducts | at least -100 | -55.13 | -53.54 | -50.17 | mV | 6 | extracted array, other blocks schematic |
| Residue at vx at the bit-8 strobe, 45 % duty, routed logic as the kit's cells on transistors | at most 1.17 | 0.007977 | 0.01568 | 0.02338 | mV | 2 | extracted array, other blocks schematic |
| Input-referred trim step, transistors with mismatch | 0.54 to 0.66 | 0.5774 | 0.6055 | 0.6329 | mV | 18 | extracted array, other blocks schematic |
| LSB section's weight plus one LSB against the MSB unit, extracted array | -0.25 to 0.25 | 0.01682 | 0.073 | 0.108 | LSB | 3 | extracted array, other blocks schematic |
| Largest DNL at typical without mismatch, model with the extracted bridge | at most 0.5 | 0.1365 | 0.1365 | 0.1365 | LSB | 1 | model, parameters from the extracted array |
| DC codes against ideal in the frames after inputs 0.2 V under ground and over the reference, whole converter on transistors | at most 1.5 | 0 | 0 | 0 | LSB | 3 | extracted array, other blocks schematic |
| Codes of inputs 0.2 V under ground and over the reference against 0 and 511, whole converter on transistors | at most 1.5 | 0 | 0 | 0 | LSB | 3 | extracted array, other blocks schematic |
| Comparator decision at 1.17 mV overdrive, fast transistors at 1.62 V | at most 4 | 1.467 | 1.631 | 1.796 | ns | 2 | schematic |
| MSB step error 12 ns after the step, fast transistors at 1.62 V, extracted array | at most 1.17 | 0.6463 | 0.6514 | 0.6566 | mV | 2 | extracted array, other blocks schematic |
| Self-biased reference within 5% of its final current, fast transistors at 1.62 V | at most 10 | 0.2194 | 0.2249 | 0.2304 | us | 2 | schematic |

The offset row is the largest offset over 1.62 and 1.98 V at -40 and 85 °C after a trim found at 27 °C and 1.8 V. INL against the ideal transfer carries the untrimmed threshold of the comparator with the charge injection of the sampling switches, -3.2 to 4.1 mV at vx over the model's samples. The logic's setup slack is 0.165 ns at the slow Liberty view (ss, -40 °C, 1.60 V) and 1.82 ns at the fast one (ff, -40 °C, 1.95 V); hold slack is 0.228 and 0.142 ns. The hardened logic has 139 cells.

## Offset and trim

| Corner | Untrimmed offset | Step | Range, 31 steps | Largest offset after trim |
|---|---|---|---|---|
| tt | 0.27 to 3.80 mV | 0.600 to 0.610 mV | 18.6 to 18.9 mV | 0.23 LSB |
| slow | 0.43 to 3.58 mV | 0.623 to 0.633 mV | 19.3 to 19.6 mV | 0.33 LSB |
| fast | 0.12 to 4.18 mV | 0.577 to 0.587 mV | 17.9 to 18.2 mV | 0.28 LSB |

Six mismatch samples at each corner, from the trim bench (`benches/residual_offset.py`) on transistors. The step is read from offsets found to 0.00625 LSB on a front end integrated with Gear steps (accuracy note). The range falls short of the specification's ±18.6 mV by up to 3.8 % at fast. It covers every untrimmed offset seen. A seed draws the same die here as in the model bench and the converter decks, because every deck that switches mismatch on places the blocks in the converter's order, so these offsets are the dies of the model's samples 1 to 6.

## Supply, reference and figure of merit

At typical the converter draws 110.3 µA from vdd and 32.0 µA from vref while converting, reference charge apart from the vdd figure (supply bench, one frame of the whole converter with the logic as kit cells on transistors). That is 236.9 µW at 1.8 V and 1.2 V. With the model's SNDR of 54.07 dB at typical (median of ten samples, ENOB 8.69), the Walden figure of merit P / (2^ENOB fs) is 287 fJ a conversion step with the reference power and 240 fJ without it.

## Inputs outside the range

An input outside 0 to 1.2 V clips: 0.2 V under ground converts to code 0 and 1.4 V to code 511 at tt, slow and fast, and the frames that follow (code centres 255, 256, 509 and 0) convert without error, as does the frame that is converting when the input falls under ground (rows overrange_clipping and overrange_recovery, whole converter on transistors). While the input is 0.2 V under ground, the converter returns 2.1 to 2.4 µA on average to the input source over the frame. Nearly all of it is the charge that the plates bring from the last code, in a peak of 1.5 to 2.0 mA through the bench's 100 Ω as tracking starts. It draws 0.06 to 0.14 µA more from ground than a frame at code 0, with a peak of 0.23 to 0.31 mA when the plates are pulled up from under ground as the conversion starts. Once every gate has settled the difference is under 0.01 µA, so the forward-biased junctions on vin inject no current worth counting into the substrate. The over-range frames kick Vcom to about 0.51 and 0.70 V, against about ±40 mV in range (a copy of the overrange deck that saves vcom), and the codes after them are still right.

The input range that the converter survives is vdd - 1.98 V to 1.6 V. Under ground, the sampling PMOS (for the whole conversion) and the vref switches and two bootstrap devices (while tracking) each have one terminal on vin and the other driven to vdd, so they see vdd - vin: 2.18 V at -0.2 V and the 1.98 V supply, more than the 1.98 V that any device sees in range (a copy of the overrange deck at fast that saves the input side's nodes, commit 7ba2c86 with the bench added). At the highest supply the input must therefore be clamped at ground outside the macro, and at 1.8 V it may go to -0.18 V. Below -0.3 V the n+ junctions on vin leave the kit's model range. Over the reference, no gate or channel holds more than 1.98 V up to 1.6 V (the bootstrap's discharge device holds 1.88 V), and the plate switches' drains are forward biased into their vref well by the input's excess over vref, by the kit's model about 0.3 nA at 1.4 V and 35 nA at 1.6 V at ff and 85 °C (an operating point of the device alone). The limits used are those of the SkyWater SKY130 PDK documentation (Device Details): 1.95 V across the 1.8 V devices, which the specification's 1.98 V supply already reaches, and 5 V across a MIM.

## Noise

ngspice devices are silent in a transient, so the noise in the model is an estimate. The comparator's input-referred noise is the preamp's integrated output noise from a `.noise` run divided by its gain, 188 to 198 µV rms at vx at typical (165 to 178 µV at slow, 228 to 236 µV at fast). The latch's own noise is not in it. The sampled noise is kT/C of vx and refn from their capacitance, which the model bench measures with a known charge: 103 µV rms at vx at typical. Referred to vin both divide by the sampled weight, 0.78 at typical as the comparator sees it on vx - refn.

## Spectrum and linearity

![Model spectrum, tt sample 1](model_spectrum.png)

![Model DNL and INL, tt sample 1](model_linearity.png)

The model converts a coherent sine of -1 dBFS at 980.0 kHz, 2007 cycles in a 4096-point FFT without a window, and a ramp from 8 LSB below zero to 8 LSB above full scale at 66 hits a code (34 848 frames). At 66 hits a code a DNL is read to about 1/66 LSB of histogram error. The plots are made by `tools/datasheet_plots.py` from the run folder of tt sample 1 in the CI run above (SNDR 54.01 dB, DNL -0.26 to 0.12 LSB, INL -0.19 to 0.21 LSB).

The model takes its parameters from block runs at the same corner and sample, in decks that place the blocks in the converter's order so that a seed is the converter's own die. A front-end transient of the extracted array measures the nine bit weights from code pairs near Vcom, read on vx - refn as the comparator sees them, the sampled weight, the charge injection as a function of the sampled level and of the previous frame's, the tracking lag and the capacitance of vx and refn, and a deck of the clock buffer, bias, preamp and latch gives the threshold, the decision time at 1.17 mV and 117 µV and the noise. At typical the weight of one unit varies by 0.17 % (one sigma over ten samples), the injection is 0.13 to 0.17 mV with about -2e-5 V a volt of the previous frame's level, the lag is 0.57 to 0.60 ns (0.98 to 1.11 ns at slow) and the decision takes 0.77 to 1.01 ns at 1.17 mV. Transition levels of the model and the transistors agree within 0.175 LSB at tt, slow and fast (`make transitions` at commit 124972b, transition note). With its noise left out, the model at slow gives 53.82 dB and a second harmonic of -61.1 dBc, against 53.96 dB and -63.0 dBc for a 128-point sine through the whole converter on transistors at slow (`make distortion-sine`, commit 3312864).

## Layout

![Capacitor array, 105.7 x 57.6 um](cdac_layout.png)

The drawn core is the capacitor array with its bridge, plate switches, samplers and the bridge node's switch, 105.7 x 57.6 µm, placed by `layout/cdac.tcl` from the kit's generators and common-centroid by section in a ring of dummies. The bridge is W/L 3/3.37 µm, 22.2 fF at typical.
