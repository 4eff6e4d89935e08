# Gansa datasheet

Gansa is a 9-bit, 2 MS/s single-ended SAR ADC hard macro on SKY130 with production offset trim. The input is sampled on the bottom plates of a split capacitor array, five MSB bits bridged to four LSB bits, with single-reference switching, and a PMOS-input preamp and StrongARM latch take each decision at Vcom. A 6-bit capacitor array on the preamp's reference input trims the offset from static pins. It runs from 1.62 to 1.98 V over -40 to 85 °C, takes a 1.2 V reference and a 26 MHz clock, and converts in 13 clocks. The input spans 0 to 1.2 V, so 1 LSB is 2.34 mV.

Every figure below comes from the whole `signoff run` of `signoff/gansa.toml` in CI (`.ci/run` on a clean clone with an empty HOME) at commit c2a3b80, 26 December 2026, unless another run is named. Its source is given as in the table: the whole converter or a block on transistors with the capacitor array extracted from its layout (capacitance only) and the other blocks on their schematics, the real-number model with parameters measured on those transistors, or the logic's own benches.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V reference |
| vin | input | 0 to 1.2 V, single-ended; codes clip and recover from vdd - 1.98 V to 1.6 V (Inputs outside the range) |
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

After reset is released the first frame is converted but not marked valid. The first valid code appears on the 28th rising edge after release. Vcom and the trim taps charge through their strings for several microseconds after vref is applied, and codes converted before then, valid ones included, are wrong, so rst_n should be held low, or the codes set aside, for that time.

## Performance

Min and max are over the corners (tt; slow, ss at 1.62 V and -40 °C with high passives; fast, ff at 1.98 V and 85 °C with low passives), both temperature ends where a row asks for them, and the fixed-seed mismatch samples of the rows that have them. Typical is the median at tt. The table is written by `tools/datasheet_table.py` from that run's `spec/values.csv` (`make datasheet`).

| Row | Limit | Min | Typical | Max | Unit | Runs | Source |
|---|---|---|---|---|---|---|---|
| DC codes against ideal, whole converter on transistors, typical alone | at most 1.5 | 0 | 0 | 0 | LSB | 1 | extracted array, other blocks schematic |
| DC codes against ideal, whole converter on transistors, every corner | at most 1.5 | 0 | 0 | 0 | LSB | 3 | extracted array, other blocks schematic |
| Comparator decision at 1.17 mV overdrive, no mismatch, transistors | at most 4 | 0.4476 | 0.8825 | 2.624 | ns | 6 | schematic |
| MSB step error at the comparator input 12 ns after the step, extracted array | at most 1.17 | 0.1397 | 0.4444 | 0.6282 | mV | 6 | extracted array, other blocks schematic |
| Average VDD current while converting, reference charge excluded | at most 300 | 38.1 | 38.1 | 38.1 | uA | 1 | extracted array, other blocks schematic |
| Average Vref current while converting, reported | printed | 8.857 | 8.857 | 8.857 | uA | 1 | extracted array, other blocks schematic |
| Self-biased reference within 5% of its final current after the supply ramp | at most 10 | 5.08 | 5.763 | 6.671 | us | 6 | schematic |
| Offset over supply and temperature after a trim found at 27 C and 1.8 V, transistors with mismatch | at most 1.5 | 0.052 | 0.1678 | 0.3635 | LSB | 18 | extracted array, other blocks schematic |
| SNDR at -1 dBFS near Nyquist, model with fixed-seed mismatch | at least 49.9 | 53.62 | 54.22 | 54.36 | dB | 30 | model, parameters from the extracted array |
| SNDR at -1 dBFS near Nyquist at typical, model | at least 52 | 53.68 | 54.22 | 54.36 | dB | 10 | model, parameters from the extracted array |
| Largest DNL, model with fixed-seed mismatch and extracted bridge | at most 0.5 | 0.1063 | 0.1441 | 0.4547 | LSB | 30 | model, parameters from the extracted array |
| Smallest DNL, model with fixed-seed mismatch and extracted bridge | at least -0.5 | -0.2576 | -0.1516 | -0.121 | LSB | 30 | model, parameters from the extracted array |
| Largest endpoint-fit INL, model with fixed-seed mismatch and extracted bridge | at most 1 | 0.0826 | 0.1689 | 0.3639 | LSB | 30 | model, parameters from the extracted array |
| Smallest endpoint-fit INL, model with fixed-seed mismatch and extracted bridge | at least -1 | -0.3036 | -0.1922 | -0.1117 | LSB | 30 | model, parameters from the extracted array |
| Largest INL against the ideal transfer, printed | printed | -4.136 | 0.3181 | 2.879 | LSB | 30 | model, parameters from the extracted array |
| Model and transistor codes on the same DC inputs | at most 1 | 0 | 0 | 0 | LSB | 3 | model and transistors, extracted array |
| Self-checking SAR bench around the model, failed conversions | at most 0 | 0 | 0 | 0 |  | 1 | RTL on the ideal model, Icarus |
| Unknown outputs after reset, Icarus | at most 0 | 0 | 0 | 0 |  | 1 | RTL on the ideal model, Icarus |
| Worst setup slack at the slow and fast Liberty corners with 5% derate | at least 0 | 0.3533 | 0.3533 | 0.3533 | ns | 1 | routed logic, OpenROAD |
| Worst hold slack at the slow and fast Liberty corners with 5% derate | at least 0 | 0.2278 | 0.2278 | 0.2278 | ns | 1 | routed logic, OpenROAD |
| Routing and antenna violations of the hardened SAR logic | at most 0 | 0 | 0 | 0 |  | 1 | routed logic, OpenROAD |
| Lowest bridge node voltage, full-scale input, so that the off y switch never conducts | at least -100 | -61.62 | -59.95 | -56.59 | mV | 6 | extracted array, other blocks schematic |
| Drift of vx - refn over the last microsecond of the 4 us hold that the MSB step error is read against | at most 0.117 | 0.0038 | 0.01735 | 0.0419 | mV | 6 | extracted array, other blocks schematic |
| Drift of vx - refn over the last microsecond of the hold, typical and fast transistors at 1.62 V | at most 0.117 | 0.0102 | 0.0282 | 0.0489 | mV | 4 | extracted array, other blocks schematic |
| Worst of the residue at vx and the preamp output referred to its input, at the bit-8 and bit-7 strobes, 45 % duty, routed logic as the kit's cells on transistors | at most 1.17 | 0.03441 | 0.05379 | 0.07317 | mV | 2 | extracted array, other blocks schematic |
| Preamp output pole with both inputs at Vcom and the latch in reset as its load | at most 1.5 | 1.423 | 1.423 | 1.423 | ns | 1 | schematic |
| Preamp noise referred to vx - refn, .noise of the model bench's comparator deck | at most 200 | 191.1 | 191.1 | 191.1 | uV | 1 | model, parameters from the extracted array |
| Current from vdd over one frame while converting a code near a quarter of the range, logic as the kit's cells on transistors | at most 42 | 38.1 | 38.1 | 38.1 | uA | 1 | extracted array, other blocks schematic |
| Current from vref over one frame while converting a code near a quarter of the range | at most 9 | 8.857 | 8.857 | 8.857 | uA | 1 | extracted array, other blocks schematic |
| Input-referred trim step, transistors with mismatch | 0.54 to 0.66 | 0.5767 | 0.6007 | 0.6237 | mV | 18 | extracted array, other blocks schematic |
| LSB section's weight plus one LSB against the MSB unit, extracted array | -0.25 to 0.25 | 0.01979 | 0.07837 | 0.1198 | LSB | 3 | extracted array, other blocks schematic |
| Largest DNL at typical without mismatch, model with the extracted bridge | at most 0.5 | 0.1365 | 0.1365 | 0.1365 | LSB | 1 | model, parameters from the extracted array |
| DC codes against ideal in the frames after inputs 0.2 V under ground and over the reference, whole converter on transistors | at most 1.5 | 0 | 0 | 0 | LSB | 3 | extracted array, other blocks schematic |
| Codes of inputs 0.2 V under ground and over the reference against 0 and 511, whole converter on transistors | at most 1.5 | 0 | 0 | 0 | LSB | 3 | extracted array, other blocks schematic |
| Comparator decision at 1.17 mV overdrive, fast transistors at 1.62 V | at most 4 | 1.603 | 1.674 | 1.745 | ns | 2 | schematic |
| MSB step error 12 ns after the step, typical and fast transistors at 1.62 V, extracted array | at most 1.17 | 0.5544 | 0.5899 | 0.6255 | mV | 4 | extracted array, other blocks schematic |
| Self-biased reference within 5% of its final current, fast transistors at 1.62 V | at most 10 | 4.942 | 5.291 | 5.64 | us | 2 | schematic |

The offset row is the largest offset over 1.62 and 1.98 V at -40 and 85 °C after a trim found at 27 °C and 1.8 V. INL against the ideal transfer carries the untrimmed threshold of the comparator with the charge injection of the sampling switches, -4.9 to 8.0 mV at vx over the model's samples. The logic's setup slack is 0.353 ns at the slow Liberty view (ss, -40 °C, 1.60 V) and 1.84 ns at the fast one (ff, -40 °C, 1.95 V); hold slack is 0.600 and 0.228 ns. The hardened logic has 131 cells, four of them the kit's clock gates.

## Offset and trim

| Corner | Untrimmed offset | Step | Range, 31 steps | Largest offset after trim |
|---|---|---|---|---|
| tt | 0.59 to 8.50 mV | 0.596 to 0.605 mV | 18.5 to 18.7 mV | 0.28 LSB |
| slow | 0.61 to 8.48 mV | 0.613 to 0.624 mV | 19.0 to 19.3 mV | 0.33 LSB |
| fast | 0.60 to 8.55 mV | 0.577 to 0.590 mV | 17.9 to 18.3 mV | 0.36 LSB |

Six mismatch samples at each corner, from the trim bench (`benches/residual_offset.py`) on transistors. The step is read from offsets found to 0.00625 LSB on a front end integrated with Gear steps (accuracy note). The range falls short of the specification's ±18.6 mV by up to 3.9 % at fast. It covers every untrimmed offset seen. A seed draws the same die here as in the model bench and the converter decks, because every deck that switches mismatch on places the blocks in the converter's order, so these offsets are the dies of the model's samples 1 to 6.

## Supply, reference and figure of merit

At typical the converter draws 38.1 µA from vdd and 8.86 µA from vref while converting, reference charge apart from the vdd figure (supply bench, one frame of the whole converter with the logic as kit cells on transistors, code near a quarter of the range). That is 79.2 µW at 1.8 V and 1.2 V. With the model's SNDR of 54.22 dB at typical (median of ten samples, ENOB 8.72), the Walden figure of merit P / (2^ENOB fs) is 94 fJ a conversion step with the reference power and 82 fJ without it. The open SKY130 9-bit peer reaches about 85 fJ. The plan's budget of 105 fJ is met and its stretch of 85 fJ is not.

The supply design bench runs the same frame with every block on an ammeter of its own (`make supply-blocks`). Before is its run at commit 217b29f, as the converter was signed off at 284 fJ a step, and now its run at commit 1fb9c98, both on the extracted array at typical.

| Block | Supply | Budget (µA) | Before (µA) | Now (µA) |
|---|---|---|---|---|
| Preamp | vdd | at most 26 | 81.66 | 25.40 |
| Bias | vdd | at most 3 | 10.66 | 2.45 |
| Logic | vdd | | 12.14 | 6.45 |
| Clock buffer | vdd | | 3.55 | 1.59 |
| Latch | vdd | | 1.34 | 1.32 |
| Plate drivers and decoders | vdd | | 0.67 | 0.66 |
| Bootstrap | vdd | | 0.12 | 0.12 |
| Top-plate switch buffer | vdd | | 0.07 | 0.07 |
| Trim array drivers | vdd | | 0.05 | 0.05 |
| Logic, clock, latch, drivers and bootstrap | vdd | at most 12 | 17.94 | 10.25 |
| Vcom string | vref | at most 6 | 19.82 | 5.66 |
| Trim tap string | vref | at most 1 | 9.95 | 0.94 |
| Array reference charge | vref | | 2.25 | 2.27 |
| vdd in all | | at most 42 (row energy_vdd) | 110.26 | 38.10 |
| vref in all | | at most 9 (row energy_vref) | 32.02 | 8.88 |

The preamp's tail is 22 bias units of 1.2 µA, with 49 kΩ loads that keep its gain at 6.4 to 7.5 over the corners and temperatures and its output common mode as before. Its pair is 30/0.24, and 12 fF on each output band-limits its noise to 191 µV at typical with a pole of 1.42 ns at slow and 85 °C (rows preamp_noise and preamp_pole). The tail's gate is never switched, and 8 pF of gate from vbp to vdd holds it through the MSB step, whose kick on the bias line the bias would otherwise restore only over a microsecond (failure log). The logic clocks each group of flip-flops only on the edges that move it, through the kit's integrated clock gate, and the Vcom and tap strings are high_po at W 0.35 µm, 212 kΩ and 1.27 MΩ. The breakdown was run with xhigh_po strings of the same resistance, which were replaced because they led ngspice to false operating points. Vcom's decoupling was doubled to 16 pF: near Nyquist at slow the kick left on Vcom at the sampling instant spans 47.9 mV where it spanned 79 mV, and the tracking second harmonic is -68.4 dBc against -63.6 dBc (`make distortion` at commit 040902b, extracted array).

## Inputs outside the range

An input outside 0 to 1.2 V clips: 0.2 V under ground converts to code 0 and 1.4 V to code 511 at tt, slow and fast, and the frames that follow (code centres 255, 256, 509 and 0) convert without error, as does the frame that is converting when the input falls under ground (rows overrange_clipping and overrange_recovery, whole converter on transistors). While the input is 0.2 V under ground, the converter returns 2.1 to 2.4 µA on average to the input source over the frame. Nearly all of it is the charge that the plates bring from the last code, in a peak of 1.5 to 2.0 mA through the bench's 100 Ω as tracking starts. It draws 0.06 to 0.14 µA more from ground than a frame at code 0, with a peak of 0.23 to 0.31 mA when the plates are pulled up from under ground as the conversion starts. Once every gate has settled the difference is under 0.01 µA, so the forward-biased junctions on vin inject no current worth counting into the substrate. The over-range frames kick Vcom to about 0.51 and 0.70 V, against about ±40 mV in range (a copy of the overrange deck that saves vcom), and the codes after them are still right. The currents and the Vcom kicks of this section come from copies of the overrange deck run before the energy work, at commit 7ba2c86, and were not run again since the Vcom string and the preamp changed; the two rows are from the CI run.

Codes clip and recover for inputs from vdd - 1.98 V to 1.6 V. Under ground, the sampling PMOS (for the whole conversion) and the vref switches and two bootstrap devices (while tracking) each have one terminal on vin and the other driven to vdd, so they see vdd - vin: 2.18 V at -0.2 V and the 1.98 V supply (a copy of the overrange deck at fast that saves the input side's nodes, commit 7ba2c86 with the bench added). At the highest supply the input must therefore be clamped at ground outside the macro, and at 1.8 V it may go to -0.18 V. Below -0.3 V the n+ junctions on vin leave the kit's model range. Over the reference, the plate switches' drains are forward biased into their vref well by the input's excess over vref, by the kit's model about 0.3 nA at 1.4 V and 35 nA at 1.6 V at ff and 85 °C (an operating point of the device alone). In range too, the series NMOS of each plate decoder's ref_gate NAND holds more than vdd from drain to source for part of every frame, because the node inside the stack is left under ground when START rises, and the bootstrap's discharge device sees short peaks above vdd when START falls. The limits used are those of the SkyWater SKY130 PDK documentation (Device Details): 1.95 V across the 1.8 V devices, which the specification's 1.98 V supply already reaches, and 5 V across a MIM.

## Noise

ngspice devices are silent in a transient, so the noise in the model is an estimate. The comparator's input-referred noise is the preamp's integrated output noise from a `.noise` run divided by its gain, 188 to 195 µV rms at vx at typical over ten samples (163 to 173 µV at slow, 212 to 218 µV at fast). The latch's own noise is not in it. The sampled noise is kT/C of vx and refn from their capacitance, which the model bench measures with a known charge: 105 µV rms at vx at typical. Referred to vin both divide by the sampled weight, 0.84 at typical as the comparator sees it on vx - refn.

## Spectrum and linearity

![Model spectrum, tt sample 1](model_spectrum.png)

![Model DNL and INL, tt sample 1](model_linearity.png)

The model converts a coherent sine of -1 dBFS at 980.0 kHz, 2007 cycles in a 4096-point FFT without a window, and a ramp from 8 LSB below zero to 8 LSB above full scale at 66 hits a code (34 848 frames). At 66 hits a code a DNL is read to about 1/66 LSB of histogram error. The plots are made by `tools/datasheet_plots.py` from the run folder of tt sample 1 in the CI run above (SNDR 54.02 dB, DNL -0.18 to 0.33 LSB, INL -0.27 to 0.25 LSB).

The model takes its parameters from block runs at the same corner and sample, in decks that place the blocks in the converter's order so that a seed is the converter's own die. A front-end transient of the extracted array measures the nine bit weights from code pairs near Vcom, read on vx - refn as the comparator sees them, the sampled weight, the charge injection as a function of the sampled level and of the previous frame's, the tracking lag and the capacitance of vx and refn, and a deck of the clock buffer, bias, preamp and latch gives the threshold, the decision time at 1.17 mV and 117 µV and the noise. At typical the weight of the one-unit plate varies by 0.13 % (one sigma over ten samples), the injection is 0.14 to 0.20 mV with about -6e-5 V a volt of the previous frame's level (about -2e-5 before the Vcom string was cut), the lag is 0.51 to 0.55 ns (0.86 to 1.01 ns at slow) and the decision takes 0.80 to 1.00 ns at 1.17 mV (CI run). Transition levels of the model and the transistors agree within 0.175 LSB at tt, slow and fast (`make transitions` at commit 124972b), and within 0.175 LSB at slow after the energy work (commit 1fb9c98, transition note). With its noise left out, the model at slow gives 53.82 dB and a second harmonic of -61.1 dBc, against 53.96 dB and -63.0 dBc for a 128-point sine through the whole converter on transistors at slow (`make distortion-sine`, commit 3312864).

## Layout

![Capacitor array, 105.7 x 57.6 um](cdac_layout.png)

The drawn core is the capacitor array with its bridge, plate switches, samplers and the bridge node's switch, 105.7 x 57.6 µm, placed by `layout/cdac.tcl` from the kit's generators and common-centroid by section in a ring of dummies. The bridge is W/L 3/3.37 µm, 22.2 fF at typical.
