# Design failures

Each failure met while designing, with its cause and fix. Figures come from the schematic, in the `signoff sim` run named.

## MSB step too slow at slow and -40 °C

- Seen: dac_settling at slow, -40 °C, gave 41.4 mV of error 12 ns after START fell, against 1.17 mV. At typical it was 0.95 mV.
- Cause: the 16-unit plate's vref switch (PMOS, W 2 µm) had its well on vdd. With its source at 1.2 V the body effect left it about 0.2 V of overdrive at ss, so the plate had reached only 1.08 V of 1.2 V after 12 ns.
- Fix: the vref switch's well moved to vref and its width doubled to units/4. The same run then gave 0.66 mV at -40 °C and 0.51 mV at 85 °C.

## Bias held by its own start-up at slow, -40 °C

- Seen: startup at slow, -40 °C, never released the start-up kick.
- Cause: the standard-threshold sense NMOS stayed off at the operating vbn of 0.56 V.
- Fix: the sense device is an nfet_01v8_lvt.

## Start-up kick into the sensed node

- Seen: start-up took 6 µs at typical, -40 °C.
- Cause: the kick ran from vbp into vbn, so it raised the very node that the sense device watches and half released itself.
- Fix: the kick runs from vbp to ground. Start-up now takes 0.2 to 0.3 µs at every corner (startup bench).

## Model bin hole for a long thin PMOS

- Seen: a pfet_01v8 of W 0.42 µm, L 20 µm stopped ngspice at ss with "Pclm is not positive".
- Fix: the start-up pull-up is W 0.5 µm.

## Ringing supply current read as unsettled

- Seen: the startup bench reported tens of µs of settling after the nodes had settled.
- Cause: trapezoidal integration left the supply current ringing by ±2 µA.
- Fix: the bench runs its transient with Gear integration.

## Preamp gain too low at L = 0.15 µm

- Seen: gain near 3.5 at typical (headroom bench).
- Cause: gm/gds of about 8 for the minimum-length pair.
- Fix: the pair is W/L 80/0.18. At slow the forward well bias gives back the Vsg that the longer channel costs. Gain is now 6.3 at typical and slow, but 5.56 at fast, below the first-cut target of 6 (headroom bench, an open item).

## Pair well forward-biased too far

- Seen: a divider of triode MOS resistors put 0.8 V of forward bias on the pair's well.
- Fix: a diode-connected PMOS in the pair well with a small mirrored sink holds it 0.28 to 0.58 V below the sources.

## Comparisons in the ngspice control language

- Seen: `>` inside `let` was taken as an output redirection, and `.param` values were not visible inside `.control`.
- Fix: benches compare with `gt` and compute levels from node voltages.

## d_cosim outputs never moved

- Cause: Icarus takes a time unit of 1 s when no module sets one, and d_cosim works in the simulation's precision.
- Fix: the d_cosim wrapper sets `timeunit 1ns` and `timeprecision 1ps`.

## Unknown-output check in the logic testbench

- Seen: Icarus 13's `$isunknown` on a concatenation returned 1 for known bits.
- Fix: the testbench reduces the outputs with XOR and compares against `1'bx`.

## Yosys saw every output undriven

- Cause: the kit's cells were unknown to Yosys at `check -assert`.
- Fix: `read_liberty -lib` before `read_slang`. `abc` also picked lpflow isolation cells, so lpflow and probe cells are excluded.

## Trim decisions at the default reltol

- Seen: on the front end at slow, decisions within about 0.3 mV of the threshold disagreed from frame to frame, and at code 5 the decision was high 1 mV below Vcom but low at Vcom. The search stopped at code 4 with -1.39 mV left.
- Cause: reltol 1e-3 allows numerical error comparable to the 0.6 mV trim step.
- Fix: the trim decks set reltol 3e-5. Offsets at codes 0 and 5 then agreed with a reltol 1e-6 run within 0.05 mV.

## Trim trials limited by the print step

- Seen: a two-frame trial of the trim front-end deck took 12.2 s.
- Cause: with no maximum step given, ngspice held its step to the 0.1 ns print step.
- Fix: a 1 ns maximum step, which moved the offset by under 0.06 mV against a 0.2 ns step. A trial now takes 2.3 s.

## Trim bench over its CPU budget

- Seen: the first cut needed about 86 trials a sample, and then 43 to 50 trials of five-clock frames, about 6.5 minutes a sample, against a plan of 30 core-minutes for all 18 samples.
- Fix so far: the step comes from the offsets at code 0 and at the trim code, bracket ends are checked only when never decided, and the front end's frame is four clocks. The bench is still over the plan's budget (see the README's run times).
- Seen again: with Gear steps and the step's offsets read finer (next entries), a sample took 340 s at tt against 224 s before (`signoff sim signoff/gansa.toml trim --corner tt --samples 2`, commit 0cf892e, two samples side by side on an idle machine).
- Fix: every trial restarted a transient from its operating point and ran a frame that was never read, because the bootstrap starts uncharged. The front end now keeps one transient across trials and alters the input and pin sources at the end of a frame, so a bisection step costs one frame, and the procedure drops the first frame only after a change of code, which is what the taps need. 72 frames a sample in place of about 130. The same two samples took 226 s and gave the same untrimmed and residual offsets, and steps 0.0006 and 0.0017 mV apart (commit 19cf739).

## Trim step short of 0.6 mV

- Seen: the trim bench at tt gave a step of 0.531 to 0.562 mV over six samples (mean 0.547 mV), against the specification's 0.6 mV (`signoff sim signoff/gansa.toml trim --corner tt`, schematic, 25 December 2026).
- Cause: the tap spacing of 38.2 mV was set from the first estimate of the trim array's attenuation onto refn.
- Fix: the middle resistor of the trim divider went from 10.6 to 11.8 µm, so the taps are 41.9 mV apart. The same run then gave 0.597 to 0.610 mV.

## Generator gate pads under minimum area

- Seen: Magic's DRC gave 180 metal 1 minimum-area errors (met1.6) on the first GDS of the array (`signoff run signoff/cdac.toml`, drc, 25 December 2026).
- Cause: the MOS generator's gate-contact pads are about 0.067 µm² when nothing extends them, against 0.083 µm².
- Fix: the layout script draws 0.31 µm of metal 1 beyond every gate pad. DRC then gave no errors.

## Metal 2 notches at the vias

- Seen: six metal 2 spacing errors (met2.2) in the array's wiring channel (`signoff run signoff/cdac.toml`, drc, 25 December 2026).
- Cause: via pads wider than the 0.3 µm lines left notches between neighbours.
- Fix: channel lines and unit stubs are 0.4 µm wide. DRC then gave no errors.

## Bridge length snapped by the generator

- Seen: a bridge of L = 3.365 µm came out 3.37 µm long in the layout (`signoff extract signoff/cdac.toml cdac`, 25 December 2026).
- Cause: the MIM generator centres the device on the 5 nm grid, so L must be a multiple of 0.01 µm.
- Fix: L = 3.34 µm, which leaves -0.03 fF of Cb + Cxy against the target.

## Bridge sized for the estimated wire loads

- Seen: the first extraction of the drawn array (bridge of one 3 x 3 µm unit) gave Cpy = 31.2 fF and Cxy = 1.11 fF against the estimated 10 fF and 2 fF (`signoff extract signoff/cdac.toml cdac`).
- Cause: the extraction puts 1.39 fF between the plates of every unit beside its MIM device, which makes 20.7 fF from y to the LSB plates, and the bars that join the top plates add 9.1 fF to ground.
- Fix: Cb + Cxy = (16 Cu + Cpy) / 15 gives Cb = 22.0 fF, a 3 x 3.34 µm MIM. The seam bench on the extracted array then gave -0.048 LSB at tt (`signoff sim signoff/gansa.toml seam --corner tt`).

## Second harmonic near Nyquist at slow

- Seen: the tracking bench (`make distortion`, schematic with the extracted array) gave a second harmonic of -55.0 dBc on the held samples of a -1 dBFS sine at 968.75 kHz at slow, against -92.0 dBc for a 31.25 kHz sine at slow and -71.8 dBc near Nyquist at tt. The held sample lagged the input by 2.76 ns at slow. A transistor run of the whole converter had shown -58 dBc at slow and -69 dBc at tt.
- Cause: when tracking starts, the charge that vx held for the last sample moves through the top-plate switch into vcom. The divider (15 kΩ with 8 pF) still holds part of that kick when the next sample is taken, so vcom at the sampling instant moved by 79 mV peak to peak near Nyquist and by 5 mV for the slow sine. The kick changes the overdrive of the top-plate switch, and so its resistance, while the tracking current C·dvin/dt flows through it. The held charge then carries the product of the last step and the input slope, which grows with the input rate. The gate edge is not the cause: it falls in 38 ps at slow, and an ideal 8 ps edge changed nothing.

Each suspect was replaced in turn at slow with the W 1 µm switch, near-Nyquist sine (`signoff sim design/distortion.toml tracking --corner slow --at swap=N`, or `--at track_fall=10p` for the edge; the halved divider was a copy of the cell):

| Replaced | Second harmonic |
|---|---|
| nothing | -55.0 dBc |
| vcom from an ideal source | -76.6 dBc |
| boot ideal at vin + vdd | -55.1 dBc |
| latch held in reset | -55.0 dBc |
| gate edge ideal, 8 ps | -55.0 dBc |
| last sample taken as mid-scale (swap 4) | -60.5 dBc |
| divider resistors halved | -58.7 dBc |

- Fix: the top-plate switches XMX and XMR are W 2 µm, and the second stage of their buffer is doubled. At slow the lag fell to 1.24 ns and the second harmonic to -63.6 dBc near Nyquist and -92.6 dBc for the slow sine (`signoff sim design/distortion.toml tracking --corner slow`, extracted array). The first fix took them to 4 µm, which gave -70.7 dBc at slow and -83.3 dBc at tt, but cost a code at fast (next entry). The vcom kick is unchanged, and what remains of the harmonic scales with it. Halving the divider's resistors would gain another 3.7 dB for 20 µA more from vref, so it was not taken.

## Code 128 read as 127 at fast with 4 µm top-plate switches

- Seen: with the top-plate switches at 4 µm, the convert bench read the centre of code 128 as 127 at fast and at ff with high resistors and capacitors, 1 LSB of error within the 1.5 LSB limit (whole `signoff run` in CI at commit 72c4e6e, and `signoff sim design/crossings.toml convert`, extracted array). Every other code was right, and tt and slow read every code right.
- Cause: not traced. The same bench at fast read every code right with the switches at 1 µm and at 2 µm, so the wider switches moved the 127 to 128 transition by over half an LSB at fast.
- Fix: the switches are 2 µm, which gave 0 LSB at fast and at ff with high passives (`signoff sim signoff/gansa.toml convert --corner fast`, `signoff sim design/crossings.toml convert --corner ff_high_rc`, extracted array) and -63.6 dBc of second harmonic at slow.
## DNL at the bit-7 carry at fast

- Seen: the model bench gave a largest DNL of 0.515 LSB at fast, sample 8, against 0.5 LSB (`signoff sim signoff/gansa.toml model --corner slow,fast`, extracted array, at commit 3312864). Without mismatch the fast corner already read 0.318 LSB at code 383, so the carry of bit 7 was 0.24 LSB heavy before any mismatch.
- Cause: the extraction gives every MSB plate about 1.39 fF a unit to vx beside its MIM, but not exactly the same on each plate. The metal1 tracks and metal2 stubs under each column's vx strap give p7 1.412 fF a unit against 1.389 fF on p8, so at typical the bit-7 carry is 0.12 LSB heavy and the bit-8 carry 0.16 LSB light. These wiring capacitances do not follow the MIM's process corner, which is 16.6 fF a unit at fast and 23.5 fF at slow, so they weigh most at fast, where the LSB section was also 0.1 LSB light (seam -0.107 LSB).
- Attempt 1, track order: the four track positions of a column were tried in all 24 orders on the landed pattern and on one with the corner 7s moved a column outwards, 48 extractions (`signoff extract`). The bit-7 carry stayed between +0.09 and +0.13 LSB in every one. The order now drawn takes the bit-8 carry from -0.160 to -0.114 LSB. Tracks moved out from under the straps, and a pattern with all 8s on the outer rows, each made the spread of coupling between plates larger.
- Attempt 2, bridge L from 3.34 to 3.35 um: the fast corner's DNL without mismatch fell from 0.318 to 0.258 LSB (`signoff sim signoff/gansa.toml model --corner tt,slow,fast --samples 0`). With each sample's mismatch taken from the earlier run, sample 8 at fast was still predicted at a carry of 0.40 LSB, too close to the limit.
- Attempt 3, bridge L 3.37 um (0.2 fF above the sizing formula): the carries are centred between the fast corner's bit-7 carry and the slow corner's bit-5 and bit-8 carries. The seam error is +0.073, +0.108 and +0.017 LSB at tt, slow and fast (`signoff sim signoff/gansa.toml seam`), and the model's DNL is within -0.364 and +0.364 LSB over ten samples at each of tt, slow and fast (`signoff sim signoff/gansa.toml model --corner tt,slow,fast`, extracted array). Equal coupling per unit on every plate would remove the cause. It needs the straps or the tracks redrawn, which was not done.

## Trim step not converged at reltol 3e-5

- Seen: `make accuracy` ran the trim bench at fast, samples 1 and 2, at reltol 3e-5 and 3e-6. The step moved by 0.0069 mV in both samples, against a tenth of the trim_step row's margin, 0.0043 mV (commit 2f99b86 before the fix, extracted array).
- Cause: two. The procedure reads each offset to 0.05 LSB, so the step from the offsets at codes 0 and 16 is quantised to about 0.007 mV, more than the margin allows. With the two offsets read to an eighth of that, the step still moved by 0.0146 mV in sample 2. Trapezoidal integration at 3e-5 put the untrimmed offset 0.12 mV from its value at 3e-6, 1e-6 and 3e-7, which agree.
- Fix: the bench reads the two offsets behind the step to 0.00625 LSB (`run_trim`'s step resolution), and the trim front end integrates with Gear steps at 3e-5. Gear at 3e-5 gave the step of the 3e-6 trapezoidal run within 0.003 mV, with the maximum step at 0.5, 1 or 2 ns. Trapezoidal at 3e-6 would have cost 70 % more time a trial and Gear at 3e-5 costs about 25 % more (a scratch copy of the trim deck of fast sample 2, one ngspice process a setting). The untrimmed offset's search bracket was narrowed from ±3 to ±1 LSB around the search's estimate, which widens itself if it misses, to give back some of the trials.

## Input side overstressed by an input under ground

- Seen: the overrange bench at fast (ff, 1.98 V, 85 °C) with the input at -0.2 V, in a copy of its deck that saves the input side's nodes, held 2.18 V between gate and input of the six sampling PMOS for the whole hold (346 ns a frame), and the same between gate and plate of the six vref switches and across the bootstrap's XMPG and XMNG for the whole tracking phase (154 ns). At -0.3 V these held 2.28 V and the sampling NMOS gates 2.04 V. Every code was right at -0.2 V at tt, slow and fast (`signoff sim` of the overrange bench, commit 7ba2c86 with the bench added, extracted array).
- Cause: each of these gates or drains is driven to vdd while the other terminal follows vin, so it sees vdd - vin, more than the supply as soon as vin is under ground.
- Fix: not made. The datasheet states the input's absolute range as vdd - 1.98 V to 1.6 V, so an input under ground must be clamped outside the macro at the highest supply. A redesign would keep every 1.8 V gate off vdd against vin, for example by dropping the sampling PMOS (the bootstrapped NMOS keeps about 0.9 vdd of drive at every input) and cascoding the vref switches and XMPG and XMNG. None of it has been simulated.

## Codes misread at tt with a 0.5 ns maximum step

- Seen: with a 0.5 ns maximum step in the convert, overrange and agreement decks, CI read code 509 as 508 in the convert and overrange benches and codes 255 and 31 as 254 and 30 in the agreement bench, at tt only (clean-clone CI at commit 3a7de78, extracted array). Every row still passed, but model_agreement stood at its limit of 1 LSB. The accuracy check had run these benches at fast, where reltol 1e-3 and 1e-4 gave the same right codes with that step.
- Cause: the step had been limited to the print step (0.1 ns) only because no maximum step was given. At 0.5 ns, with reltol 1e-3, the held sample at tt was off by over half an LSB. The convergence check divides reltol alone, so it cannot see an error that the maximum step makes, and it ran at one corner.
- Fix: the code benches keep the print step, with which every code was right at every corner in the clean-clone CI run before (commit c68f5e9). The window bench keeps 0.5 ns, because its residue is the difference of two readings in one frame and moved by 0.02 mV against the print step.

## refn still settling at the first strobe at slow

- Seen: the memory bench at slow converted the major carry (256 LSB) after frames at codes 256, 0 and 511. Against the frame at 256, the first strobe's preamp output moved the transition by -0.094 LSB after code 0 and +0.090 LSB after 511, and by -0.051 and +0.054 LSB with the clock halved to 13 MHz. At the first strobe vx - refn was still 0.16 mV from its value at the half clock's strobe (vx -0.082 mV, refn +0.078 mV). In the diagnostic copies, Vcom or refn from an ideal source took the shift to 0.002 LSB, while taps held still, the bootstrap capacitor reset in hold and y held in tracking each left it (`make memory` at commit 05f265b, extracted array). At fast the shifts were ±0.010 LSB.
- Cause: the trim array's plates sit behind minimum transmission gates, 22 kΩ at slow with the taps near mid-rail, and the 16-unit plate is 148 fF. When START falls, the plates going to ground lead the MSB plate's slower PMOS switch, vx dips by 320 mV for a few ns, and the preamp's common source pulls refn down by 21 mV. refn pushes the trim plates off their taps, and they return through their switches over tens of ns: in a probe of the trim front end at slow the plates of bits 4 and 3 were still moving by 1.3 and 1.2 mV between 10 and 17 ns after START fell, and refn with them. While tracking, the same plates lag refn as it follows Vcom back from the previous frame's kick, so what they still owe at the sampling instant follows the previous frame. Holding the taps still does not help, because the taps are stiff behind their 5 pF; the resistance is in the switches.
- Fix: the tap switches are sized with their plates, 0.21 µm a unit and never under minimum (0.84, 1.68 and 3.36 µm for bits 2, 3 and 4), so that every plate returns in about 0.4 ns at slow. The same bench then gave +0.023 and -0.023 LSB at slow and +0.017 and -0.015 LSB at fast, which only Vcom from an ideal source removes, and vx - refn at the first strobe was within 0.003 mV of its half-clock value (`make memory`, extracted array). The dip itself remains. What is left is the sampled injection following the Vcom kick, a property of the sampler, which the model now carries as a term in the previous frame's level.

## Model's offset 7 % short of the trim search's

- Seen: with the blocks in the converter's order, the same-die bench found the model's MSB decision level 0.014 LSB from the trim search's untrimmed offset at tt without mismatch and at sample 1, but 0.115 LSB away at sample 2, against 0.1 LSB (`make same-die` on the tree of commit 2bc9bce, extracted array). The three differences were 7 % of the offsets themselves (0.08, 0.12 and 1.62 LSB).
- Cause: the model's plate weights were read on vx, while the comparator decides on vx - refn, and refn follows vx by 6.6 % through the preamp's input pair: in the model's front end a 10 fC charge step raised vx by 13.4 mV and refn by 0.9 mV. The model referred the comparator's threshold to the input through weights 6.6 % too large.
- Fix: the weights are read on vx - refn. The differences became 0.0996 and 0.096 LSB at samples 1 and 2, a constant offset between the trim front end's first strobe and the model (`make same-die` at commit 124972b), and the transition rows stayed met at every corner. An earlier order, with the comparator last and the other blocks placed idle ahead of it in the comparator deck, drew the right dies but made that deck take 205 s in place of about 30 s, so gansa_analog now lists the comparator first.

## bit_window read as a wrong unit

- Seen: the clean-clone CI run at commit 313894f ended SIGNOFF FAIL on one item of 28: signoff found the window bench's residue, 0.008 mV at -40 °C and 0.023 mV at 85 °C at slow, so far under the row's 1.17 mV that it took it for a figure printed without its unit's prefix. Every other row was met.
- Cause: the residue is vx - refn at the bit-8 strobe against its value before the next edge. It was 0.16 mV while refn settled through the trim plates' minimum switches, and with those switches widened refn settles with vx.
- Fix: the window bench lists residue_mv in as_printed, signoff's key for a figure that is right as printed. The row and its limit are unchanged.

## Wider preamp pair too slow at a third of the current

- Seen: with the tail at 23 µA and the planned pair of 128/0.18, the headroom bench gave an output pole of 2.93 ns at slow and 85 °C against 1.5 ns. The old 80/0.18 pair at the same current gave 2.04 ns.
- Cause: at 80 µA the pair was already below threshold (Vgs 0.66 V against a Vth of 0.70 V), so its gm/Id of about 14/V could not rise with width. Widening only added drain junction, which was 27 of the 30 fF at each output.
- Fix: a pair of 60/0.24 at the same 14.4 µm² and loads of W 0.5 µm, which carry about a quarter of the resistor's own capacitance. The pole is 1.39 ns at slow and 85 °C, and the gain rose to 6.3 to 7.6 with the longer channel.

## Preamp output common mode high at fast with narrow loads

- Seen: the output common mode reached 0.81 V at fast and 85 °C once the loads were W 0.5 µm and the bias resistor was still W 1 µm.
- Cause: the kit's poly width offset moves differently at the two widths between ss and ff, so the bias current and the loads no longer tracked.
- Fix: the bias's source resistor is W 0.5 µm as well.

## Preamp tail short of its mirror ratio

- Seen: the tail gave 19.2 µA in place of about 23 µA.
- Cause: the bias's 4 µm mirror device against 8 µm tail fingers, whose narrow-width threshold differs.
- Fix: the tail is built of 4 µm fingers (nf 20), the mirror device's own width.

## Start-up pull-up outside the model's length bins

- Seen: a pull-up of two pfet_01v8 of L 40 µm stopped ngspice with "could not find a valid modelname".
- Fix: four devices of L 20 µm in series.

## Decision time sensitive to the preamp's common mode

- Seen: with loads of L 81 µm (output common mode 0.469 V at slow and -40 °C) the comparator took 2.79 to 2.84 ns at slow, and at L 86 µm 3.8 ns.
- Cause: the latch tail's strobe kicks the preamp outputs up by about 35 mV, and the 54 kΩ loads recover with a 1.3 ns time constant, so a lower common mode leaves the latch's PMOS pair less overdrive at the strobe.
- Fix: loads of L 79 µm, which put the common mode back at 0.458 V at slow and -40 °C, as before. The comparator bench gives 2.56 and 2.55 ns at slow.

## Latch stalled by the preamp's common mode at slow, sample 8

- Seen: the model bench's comparator deck at slow, sample 8, found no decision 8 ns after the strobe for inputs within about 3 mV of the threshold, so its bisection settled on a half-swing reading and the decision-time measures failed (`signoff sim signoff/gansa.toml model --corner slow`, commit a898c66).
- Cause: the bias mirror (4/1) and the preamp tail ran in weak inversion at 1.2 µA a branch, where 4 mV of threshold mismatch moves the copied current by 17 %. At sample 8 the tail carried 20.1 µA against 16.2 µA without mismatch, the output common mode rose from 0.458 to 0.571 V, and the latch's PMOS pair at 1.62 V and -40 °C charged its internal nodes over 4 ns. Over 30 seeds at slow the common mode had a sigma of 60 mV (operating-point runs of the bias and preamp).
- Fix: the mirror devices and the tail's fingers are L 4 µm (W/L 1), out of weak inversion. The same 30 seeds give a sigma of 20 mV and at most 0.501 V, and the model bench at slow ran all ten samples.

## MSB settling lost to the preamp's common source

- Seen: after the preamp was cut to 23 µA, msb_settling read 1.8 to 2.4 mV at fast and up to 2.2 mV at tt and 85 °C, against 1.17 mV (`signoff run signoff/cdac.toml`, and the dac_settling bench at tt, slow and fast).
- Cause: when a full-scale step throws the pair over, vs and the pair's well move by hundreds of mV and return slowly. The well is driven by a diode from vs and a 0.3 µA sink, so after a fall it relaxes through the sink over tens of ns, and with a third of the pair's current vs itself settles more slowly. refn floats behind the gate of the pair's other side and follows vs and the well through that device's Cgs and Cgb: 3.7 mV over the 12 to 36 ns window at fast, -40 °C.
- Attempt 1, the well tied to vs: the drift went, but at slow and -40 °C the pair then needed 0.93 V of Vsg, so vs rose to 1.57 V and left the tail 46 mV, in triode.
- Attempt 2, 7 pF of gate capacitance from vbp to vdd with the well tied: worse, 5.7 mV at slow, for the same lack of headroom.
- Attempt 3, the well back on its diode with 1 pF from the well to vs: the fall was cured and the rise at 85 °C was not (1.87 mV at fast).
- Fix: the pair is halved to 30/0.24 (7.2 µm², about 3 mV of offset sigma, a sixth of the trim range), which halves the coupling of vs into the floating inputs, and the 1 pF MIM from the well to vs is kept. msb_settling is at most 0.51 mV at tt, slow and fast at both temperature ends and at 1.62 V, the pole is 0.82 ns at slow and 85 °C and the decision 2.79 ns at worst. A sweep of these variants over the six corner and temperature cases of the dac_settling bench gave the same order of results.

## Major carry light by 0.2 LSB

- Seen: once the preamp and bias changed the order of ngspice's mismatch draws, the model bench at tt gave a DNL of -0.485 LSB at code 255 on sample 2, against -0.5 LSB (`signoff sim signoff/gansa.toml model --corner tt`, commit 74d08c3). From the model's weights the major carry was -0.20, -0.22 and -0.16 LSB without mismatch at tt, slow and fast, and a die's mismatch adds about 0.15 LSB (one sigma), so the dnl_low row had stood on the draws.
- Cause: the coupling to vx beside each MIM, recorded under the bit-7 carry above: 1.391 fF a unit on p8 against 1.410 fF on p7 (`signoff extract`).
- Attempt 1, a metal4 tab from vx over each p8 unit's bottom plate: the smallest tab that meets the metal4 width rule added 41 aF a unit, 0.66 fF in all, about 2.5 times the need, and moved p6 and p7 by 5 aF a unit.
- Attempt 2, a metal2 stub of p8 under the vx bar as tall as the bar: 0.144 fF for two stubs, and 0.215 fF at 1.0 µm.
- Fix: in the two outer core columns, which hold only p8 units, p8's track reaches a 5 µm metal2 stub that fills the 1.3 µm gap under the vx bar. It adds 0.267 fF from p8 to vx and nothing to the other plates. Without mismatch the major carry is +0.003, -0.049 and +0.079 LSB at tt, slow and fast, the bit-7 carry and the seam are unchanged, and over ten samples at slow the worst DNL became -0.440 LSB at code 319 in place of -0.485 LSB at code 255 (`signoff sim signoff/gansa.toml model`, extracted array). DRC and LVS are clean.

## Setup lost to a clock tree under the clock gates

- Seen: once the logic's clocks were gated, the flow bench gave -0.85 ns of setup slack at the slow Liberty view on trim_step, with sample at -0.82 ns and start at -0.73 ns.
- Cause: CTS took the gates for macro sinks, built a clkbuf_16 tree under each and delayed the ungated flip-flops to match, about 1.43 ns of clock latency.
- Fix: CTS builds no clock tree (`flow/clock_tree.tcl`), so the clock pin and each gate drive their flip-flops directly. Slack was then +0.075 ns.

## Bit 8 late behind its gate

- Seen: -0.031 ns of setup slack on dac_bits[8] once the flow's clock driving cell followed the smaller clock buffer (inv_2).
- Cause: bit 8 was a set flip-flop, which takes 1.5 ns to a rising output at the slow view.
- Fix: bit 8 is stored inverted on a reset flip-flop, about 0.5 ns faster. Setup slack is +0.353 ns at slow and hold slack +0.228 ns at fast (flow bench).

## Clock gate instance named with a keyword

- Seen: read_slang rejected the clock gate wrapper.
- Cause: the kit cell's instance was named `cell`, a SystemVerilog keyword.
- Fix: the instance is `integrated`.

## Preamp noise up with the halved pair

- Seen: the preamp_noise row read 255.9 µV at tt against 200 µV (`signoff run signoff/gansa.toml` in the working tree at commit 040902b).
- Cause: the halved pair took most of the drain junction off the outputs, so the pole at slow and 85 °C fell from 1.37 to 0.82 ns and the integrated noise, about kT/(C_L A), rose with the bandwidth.
- Fix: 12 fF of MIM on each output and the tail at 22 bias units with 49 kΩ loads, which keeps the gain and the common mode. The model bench gives 191 µV at tt and the headroom bench a pole of 1.42 ns at slow and 85 °C. With 2 × 2 µm capacitors alone and the tail at 20 units it was 202.8 µV at 1.36 ns, and at that current no size of capacitor meets both rows with a margin worth having.

## False operating points of the xhigh_po strings

- Seen: the trim bench gave a residual offset of 23.2 LSB at slow, sample 6, in its 1.98 V and 85 °C condition, against 1.5 LSB (`signoff run signoff/gansa.toml` in the working tree at commit 1fb9c98). The other three conditions of that sample were within 0.13 LSB.
- Cause: ngspice settled the trim front end's operating point with t1 at -14.1 V and t2 at +25.9 V, and reported no convergence trouble. refn then fell by 49 mV at each trim step. The same string alone, with the same header, solved to 0.578 and 0.620 V. Each outer arm of the 1.27 MΩ string was one xhigh_po device of L 290 µm.
- Attempt 1, each outer arm as five xhigh_po devices of L 58 µm: the trim bench at tt, slow and fast then gave residual offsets of at most 0.38 LSB and steps of 0.564 to 0.629 mV over all 18 samples (`signoff sim signoff/gansa.toml trim --corner tt,slow,fast`, commit ed91151). In the clean-clone CI of that commit the window bench at slow and 85 °C stopped on "4.11371e+171, 2 out of range for ^" in the body expression of one of those segments, and its operating point had vref at 1.237 V, above its source.
- Fix: both strings are res_high_po at W 0.35 µm (about 1 kΩ/µm), the tap string's outer arms as five devices of L 122 µm, at the same resistances. The front end's operating point at slow, sample 6, 1.98 V and 85 °C gives t1 and t2 at 0.578 and 0.621 V, and the window deck's at slow and 85 °C has no error (operating points of the run decks with the new cells).

## MSB step still moving after the 36 ns reference

- Seen: read against vx - refn after a 4 µs hold with the latch in reset, the full-scale step down left 1.29 mV at slow and -40 °C and 1.56 and 1.99 mV at typical and fast transistors at 1.62 V and -40 °C, 12 ns after START, against 1.17 mV (`signoff sim signoff/gansa.toml dac_settling` at tt, slow and fast, commit f65cb87, extracted array). The step up read 0.84 to 1.17 mV at 85 °C. The bench had read both against the value 36 ns after START, 0.27 and 0.36 mV at slow.
- Cause: the step drops vs by about 0.4 V. At 1.62 V and -40 °C the tail XT sits 0.09 V above its Vdsat with both inputs at Vcom, close to triode, where its Cgd is 68 to 97 fF in place of 5.5 fF at typical and 1.8 V, so the step pulls vbp down by 4.6 mV at fast. The bias restores vbp through about 170 kΩ with 2.2 pF on it, a time constant of 0.4 µs. Meanwhile the tail carries 7 % more current, and with the pair thrown over the driven input device is in triode with its drain at the tail current times the load, so vs drifts by 64 mV over the microsecond and the floating inputs follow it by different amounts. The step up at 85 °C is the same path with vs rising.
- Sizing: copies of the bench deck at commit f65cb87 (extracted array) with a capacitor from vbp to vdd gave, for the step down at fast, 1.62 V and -40 °C, 0.84 mV with 4 pF, 0.68 mV with 6 pF, 0.62 mV with 8 pF and 0.41 mV with 16 pF, against 0.31 mV with vbp held by a 1 µF diagnostic capacitor. The bias then settles at slow and -40 °C in 5.6, 6.7 and 11.0 µs with 6, 8 and 16 pF, against the 10 µs of bias_startup, because the larger capacitance is recovered through the same 170 kΩ.
- Fix: 8 pF of pfet_01v8 gate (W/L 600/2) from vbp to vdd in the preamp. The kick on vbp is 0.9 mV at fast, 1.62 V and -40 °C. msb_settling is at most 0.62 mV and msb_settling_low_supply at most 0.62 mV at typical and fast, the reference drifts by at most 0.057 mV over the hold's last microsecond, and bias_startup is at most 6.7 µs (`signoff sim` of dac_settling and startup at tt, slow and fast on the working tree committed as 3ccac84, extracted array for the settling and schematic for the start-up). What is left of the tail puts vx - refn 0.43 mV from its settled value 36 ns after the step and 0.28 mV after 1 µs at fast, 1.62 V and -40 °C, against 0.09 and 0.11 mV with vbp held (copies of the bench deck).
