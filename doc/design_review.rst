Design review
=============

The plan was reviewed before design work by reading the specification and the plan side by side, again once the whole converter worked on the schematic, again once it was signed off, once more for the energy budget and the 10-bit version, and once more when the cross-checks had landed. Each case is listed with the fix taken, the bench, row or test that answers it, and its last result. Results name the run that made them and say whether they come from the schematic or the extracted array.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - R1
     - Plain transmission gate at ss, 1.62 V, -40 °C peaks near 390 kΩ, so tracking does not settle and R(vin) distorts
     - high
     - One bootstrap drives every sampling NMOS gate, PMOS in parallel
     - sampler bench at every corner
     - Met on the extracted array: largest plate time constant 0.105 and 0.109 ns at tt and fast, spread at most 0.003 ns, with the first 1 µm top-plate switches (``signoff sim signoff/gansa.toml sampler --corner tt,fast``, 25 December 2026). 0.110 to 0.174 ns at the crossings with the 2 µm switches (crossings note). With the 2 µm top-plate switches of D5, 0.117, 0.137 and 0.148 ns at slow, tt and fast with a spread of at most 0.011 ns (same bench at tt, slow and fast, extracted array, after the CI run at commit 31a0aaa). The sampler bench feeds no row, so CI does not run it
   * - R2
     - Preamp tail out of saturation at slow with both inputs at Vcom
     - high
     - Short wide pair near weak inversion, pair well below its sources, low-Vds tail
     - headroom bench at slow
     - Met: tail Vds 0.30 V above Vdsat at slow and 85 °C, 0.16 V at the ss crossing with low resistors at -40 °C (``make crossings``, schematic, 25 December 2026)
   * - R3
     - Preamp output common mode too low for an NMOS-input latch
     - high
     - PMOS-input StrongARM
     - comparator_decision, every corner at -40 and 85 °C
     - Met: at most 2.48 ns (slow, 85 °C) against 4 ns, no wrong decision (whole ``signoff run`` in CI at commit ba29075, 25 December 2026, schematic); 3.36 ns at the ss crossing with low resistors at 85 °C (``make crossings``)
   * - R4
     - Bridge sized without the y-to-vx wiring capacitance
     - medium
     - Cb + Cxy = (16 Cu + Cpy) / 15 with Cpy and Cxy from the extracted array, LSB bottom-plate wires kept out from under vx
     - project row bridge_seam (seam bench on the extracted array); dnl rows of the model; project row seam_dnl
     - Met: Cb = 22.0 fF from the extracted Cpy = 31.2 fF and Cxy = 1.24 fF, drawn at 22.2 fF to centre the carries (see E1); seam error +0.073, +0.108 and +0.017 LSB at tt, slow and fast against ±0.25 LSB; model DNL within -0.303 and +0.273 LSB over ten samples at each corner, 0.137 LSB at tt without mismatch (whole ``signoff run`` in CI at commit ab6b454, 26 December 2026, extracted array)
   * - R5
     - The LSB top plate has no DC path
     - high
     - y has its own switch, opening with vx and refn at the sampling instant (to ground, see C1)
     - convert bench starts with y away from its tracking level
     - Met: every code right from the first valid frame at tt, slow and fast (whole ``signoff run`` in CI at commit ba29075, 25 December 2026, extracted array)
   * - R6
     - Trim search walked off by single noisy decisions and the tap's recovery
     - medium
     - Majority of an odd count a step, first frame after a code change ignored
     - trim known-answer tests; trim bench
     - 89 Python tests pass, among them the continued front end through a stand-in ngspice that inverts the first frame after a code change, and the three planted trim bugs are caught (``make test`` in the CI run at commit ab6b454); residual_offset at most 0.33 LSB over six samples at each of tt, slow and fast (whole ``signoff run`` in CI at commit ab6b454, 26 December 2026, extracted array)
   * - R7
     - Reset released mid-frame can put a half-converted code out as valid
     - high
     - Asynchronous assert, release through two flip-flops, counter held at tracking, valid suppressed for the first frame (see C3)
     - Icarus reset test (three release phases and mid-conversion); convert bench
     - Met: first valid on the 28th rising edge after release in all four cases, no unknown output (logic bench, row logic_reset, in the CI run at commit ba29075); convert bench first valid code right
   * - R8
     - 45 % duty at slow leaves under 15 ns for settling
     - medium
     - Convert bench at 45 % duty at every corner, inputs either side of the major carries; window bench with the logic as cells (D3)
     - convert_corners at slow; project row bit_window
     - Met: code error 0 LSB at slow with 45 % duty; bit_window residue 0.023 mV at slow with the routed logic, 16.3 ns from the MSB switch gate to the strobe (whole ``signoff run`` in CI at commit ab6b454, 26 December 2026, extracted array)
   * - R9
     - CI time of the trim search on the whole converter
     - medium
     - Trim on a front end that stops at the bit-8 strobe; budget from a timed frame
     - README's bench times and CI wall time
     - The whole CI run took 1530 s on 8 cores, the trim bench 63 of its 161 core-minutes (CI at commit ab6b454, README's bench table)
   * - R10
     - Trim range and step from first numbers
     - medium
     - Taps set from the simulated step (see D6)
     - trim bench prints the untrimmed offset and the step; project row trim_step
     - Step 0.600 to 0.610 mV at tt, 0.623 to 0.633 mV at slow, 0.577 to 0.587 mV at fast; untrimmed offset 0.12 to 4.18 mV, inside the 31 steps each side (17.9 mV at least) (whole ``signoff run`` in CI at commit ab6b454, 26 December 2026, extracted array)

Cases from the second review
----------------------------

These cases held for the plan and were fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - C1
     - With the LSB section sampling vin at y = Vcom, y falls to about -0.38 V for full-scale inputs and the off y switch leaks
     - high
     - Only the MSB section and one extra MSB-side unit sample vin; the LSB plates and y are held at ground while tracking
     - project row bridge_floor (dac_settling bench); convert rows
     - Met: y stays at or above -55.2 mV (slow, -40 °C) at every corner and both temperature ends, against -100 mV (whole ``signoff run`` in CI at commit ba29075, 25 December 2026, extracted array); -64.2 mV at worst at the crossings
   * - C2
     - A trim found and checked at the corner's own supply and temperature never shows drift
     - high
     - Search at 27 °C and 1.8 V at the corner's process and mismatch, then the largest offset over the four supply and temperature extremes
     - trim bench, residual_offset
     - Met: largest residual over the four supply and temperature extremes 0.33 LSB over six samples at each of tt, slow and fast (whole ``signoff run`` in CI at commit ab6b454, 26 December 2026, extracted array)
   * - C3
     - The first valid code after reset is sampled through an uncharged bootstrap
     - high
     - valid is suppressed for the first frame after reset release
     - convert bench, vin swept during a long reset, first valid code checked; Icarus reset test
     - Met: vin swept during a 0.8 µs reset, first valid code right at tt, slow and fast (whole ``signoff run`` in CI at commit ba29075, 25 December 2026, extracted array); first frame suppressed in all four Icarus reset cases (logic bench)

The drawn array, the model, the logic flow and the budgets
----------------------------------------------------------

Cases of the review's second round, held against the converter as it stood on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - D1
     - Model weights read from the netlist carry no mismatch, so the dnl, inl and sndr rows would print one mismatch-free figure for every sample
     - high
     - The model bench measures the ten plate weights and the bridge ratio in the simulator at each corner and sample, by stepping each plate with vx floating
     - model bench at tt for two samples
     - Met: the parameter files of tt samples 1 and 2 differ (one unit's weight 0.0260301 against 0.0259669, the MSB's 0.416019 against 0.415447), and one unit's weight varies by 0.17 % (one sigma over the ten samples at tt; 0.21 % at slow, 0.14 % at fast). The weights are measured from code pairs that keep vx near Vcom, because the MSB alone stepped from Vcom read 3.6 % light on the nonlinear capacitance of vx (whole ``signoff run`` in CI at commit ba29075, 25 December 2026, extracted array)
   * - D2
     - The y switch in sample_switch took y out of the drawn cell beside vx, where nothing modelled their coupling once the estimated loads were gone
     - high
     - The y switch is drawn inside cdac, y never leaves the cell, vx leaves on the side away from y, the vx and refn switches stay identical in sample_switch
     - seam bench on the extracted array (Cpy, Cxy, seam error); cdac layout
     - Met: y is wholly inside the drawn cell and vx leaves on its far side (layout); extracted Cpy = 31.2 fF and Cxy = 1.24 fF, seam error +0.017 to +0.108 LSB over the corners (whole ``signoff run`` in CI at commit ba29075, 25 December 2026, extracted array); ``signoff/cdac.toml`` SIGNOFF PASS in that CI run
   * - D3
     - The slow-corner bit window never saw the hardened logic's delay, because every converter bench ran the RTL in d_cosim
     - high
     - Window bench at slow, 45 % duty, with the synthesised logic as kit cells on transistors and the extracted array
     - project row bit_window (window bench)
     - Met: MSB switch gate 0.94 ns after the clock edge, 16.6 ns before the strobe, residue 0.19 mV at -40 °C and 0.06 mV at 85 °C against 1.17 mV at slow (whole ``signoff run`` in CI at commit ba29075, 25 December 2026, extracted array); 0.18 mV on the schematic before the array was drawn. No delayed latch clock was needed. Since then the window bench runs the logic as the flow routed it, clock tree and port buffers included (F lesser below): residue 0.16 mV (whole ``signoff run`` in CI at commit b1a2326, 25 December 2026, extracted array)
   * - D4
     - The model, the faults, the agreement and the drawn array could push CI past 30 minutes
     - medium
     - Short block simulations for the model, a handful of DC inputs for the agreement, each bench timed
     - README's table of bench times; CI wall time
     - Met: CI took 1346 s on 8 cores with the model (31 runs of about 90 s), the agreement bench (3 runs of about 250 s), the logic bench and flow, and the four faults (README's bench table, CI at commit ba29075); 1546 s and 1777 s with the same figures in CI runs at commits 5c551c4 and 1ab55ed, on a machine that took 25 % more core time in the last, 23 s inside the limit. The bridge fault is held by the typical row without mismatch (seam_dnl), so it reruns the model once and not 30 times
   * - D5
     - Second harmonic of -58 dBc at slow on a near-Nyquist sine, growing with the input's rate of change
     - medium
     - Mechanism found on a short design bench and fixed at its cause; what remains goes into the model
     - distortion design bench (make distortion); transistor sine beside the model (make distortion-sine)
     - Mechanism found: the top-plate switch's lag (2.8 ns at slow) while the previous sample's kick moved vcom. With the vx and refn switches at 2 µm the tracking bench's second harmonic near Nyquist at slow went from -55.0 to -63.6 dBc (tracking design bench of ``make distortion`` at slow, extracted array, 25 December 2026; see the failure log). 4 µm gave -70.7 dBc but read code 128 as 127 at fast. The model carries what remains as a tracking lag that depends on the level and the previous sample, measured by ramps on the front end. Noise-free at slow it gives 53.82 dB and -61.1 dBc on a 4096-point sine, against 53.96 dB and -63.0 dBc for a 128-point sine through the whole converter on transistors (``make distortion-sine``, extracted array, commit 3312864)
   * - D6
     - Trim step of 0.51 to 0.57 mV against the specification's 0.6 mV
     - medium
     - Tap spacing scaled from the measured step
     - project row trim_step (trim bench, six samples at every corner)
     - Met: step 0.577 to 0.633 mV over six samples at each of tt, slow and fast, mean 0.605 mV at tt, with the step's offsets read to 0.00625 LSB on Gear steps (whole ``signoff run`` in CI at commit ab6b454, 26 December 2026, extracted array)

The built converter
-------------------

Cases of the review's third round, held against the converter as signed off, with their second methods.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - F1
     - Magic counts each MIM's own area a second time between its plates, and the seam rests on that one extraction
     - medium
     - No change to the bridge, which was sized from a Cpy holding the same excess; a second extractor beside Magic
     - ``make cross-extract`` (KLayout-PEX 2.5D, MIMs left to the kit's model); project row bridge_seam
     - Seam +0.073 LSB on Magic's extraction and +0.032 LSB on KLayout-PEX's at tt, 0.041 LSB apart. Magic puts 1.38 to 1.41 fF a unit between the plate nets and KLayout-PEX 0.64 to 0.67 fF, Cxy 1.241 against 0.414 fF, Cpy 31.2 against 19.9 fF (``make cross-extract`` at commit 8ea66b3, 25 December 2026, extracted array; cross-extraction note)
   * - F2
     - The agreement bench reads code centres, so a model-transistor difference under 0.5 LSB passes unseen
     - medium
     - Transition bench: four transition levels bisected on the transistors to 0.05 LSB beside the noise-free model's
     - ``make transitions`` (design rows at most 0.2 LSB, outside CI)
     - See H1 and H2: the bench now converts six transitions after near and far frames, with rows at tt, slow and fast and with two samples at tt. Met in the design runs: largest differences 0.125, 0.175 and 0.075 LSB at tt, slow and fast without mismatch and 0.125 LSB at tt samples 1 and 2, against 0.2 LSB (``make transitions`` at commit 124972b, 26 December 2026, extracted array; transition note)
   * - F3
     - CI over its 30 minutes (1998 s in the review's clean-clone run)
     - medium
     - Cheaper trim and model benches with every corner, sample and row kept; 25 minutes for the 9-bit configurations with the energy work
     - CI wall time in the README
     - Met: the clean-clone CI at commit c2a3b80 took 971 s on 8 cores with both configurations at SIGNOFF PASS, 104.3 core-minutes (README's bench table). The trim bench reads about 40 frames a sample in place of 67 and the model's front-end deck takes 1 ns steps, with every corner, sample and row kept and both benches' convergence checks rerun (accuracy note)
   * - F4
     - 284 fJ a conversion step against about 85 fJ for the open SKY130 9-bit peer
     - medium
     - The plan's energy budget: preamp at most 26 µA, bias at most 3 µA, logic, clock, latch, drivers and bootstrap at most 12 µA, Vcom string at most 6 µA, tap string at most 1 µA
     - supply design bench (``make supply-blocks``); project rows energy_vdd (at most 42 µA) and energy_vref (at most 9 µA) at tt; every other row at every corner with its samples; ``make crossings``
     - Met: 38.1 µA from vdd and 8.86 µA from vref at tt, 79.2 µW and 94 fJ a conversion step with the model's median SNDR of 54.22 dB; energy_vdd and energy_vref met, and every other row at every corner with its samples (clean-clone CI at commit c2a3b80, extracted array). By block (``make supply-blocks`` at commit 1fb9c98): preamp 25.40 µA, bias 2.45 µA, logic, clock, latch, drivers and bootstrap 10.25 µA, Vcom string 5.66 µA, tap string 0.94 µA, against 81.66, 10.66, 17.94, 19.82 and 9.95 µA before (commit 217b29f). ``make crossings`` at commit 1fb9c98 held every row at the three crossings (crossings note). The stretch of 85 fJ is not reached
   * - F5
     - Transistor benches at ngspice's default reltol, while three rows are read in fractions of a millivolt
     - high
     - Each bench's tolerance set in its deck by a convergence check (a tenth of it moves every row by less than a tenth of its margin)
     - ``make accuracy``; the tolerance in each deck
     - Met: dac_settling, window, convert, overrange and agreement converged at 1e-3, seam at 1e-5, the model's block decks at 1e-4, trim at 3e-5 with Gear steps once the step's offsets were read to 0.00625 LSB. Trapezoidal steps at 3e-5 had moved the trim step by 0.0146 mV against a tenth of its margin of 0.0046 mV (accuracy note and failure log, 25 December 2026, extracted array)
   * - F lesser
     - The window bench left out the flow's clock tree and output buffers, about 1 ns at the slow Liberty view
     - medium
     - The window bench runs the logic as the flow routed it, with its clock tree, port buffers and each net's wire capacitance, as kit cells on transistors
     - project row bit_window
     - Met: MSB switch gate 1.16 to 1.18 ns after the clock edge (0.94 ns with the synthesised gates alone), 16.3 ns before the strobe, residue 0.16 mV at -40 °C and 0.03 mV at 85 °C against 1.17 mV at slow (whole ``signoff run`` in CI at commit b1a2326, 25 December 2026, extracted array, routed logic); 0.008 and 0.023 mV since the trim plates' switches were widened (CI at commit ab6b454)

The review's other lesser cases stand as open items in the README: the model leaves out DAC settling (held by the transistor rows), the model's comparator noise is the preamp's alone, the trim range at fast is short of 18.6 mV, and signoff's table marks every converter row "on the schematic" although the array is extracted.

The energy budget and the 10-bit plan
-------------------------------------

Cases of the review's fourth round. Each was fixed in the plan. The energy work answers G1 and G2, and the 10-bit version will answer G3 to G5.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - G1
     - One string for Vcom and both taps puts the input-dependent Vcom kick on refn but not on vx
     - high
     - The taps keep a quiet string of their own, now 0.94 µA; the Vcom string is 5.7 µA and its decoupling is raised from 8 to 16 pF
     - energy rows with the SNDR rows; ``make distortion`` at slow
     - Met: the taps have a string of their own at 0.94 µA and the Vcom string takes 5.66 µA with 16 pF. Near Nyquist at slow the Vcom kick at the sampling instant spans 47.9 mV (79 mV before) and the tracking second harmonic is -68.4 dBc (-63.6 dBc before); at tt -76.8 dBc (``make distortion`` at commit 040902b, extracted array). The SNDR rows hold at 53.62 dB at worst over 30 samples (clean-clone CI at commit c2a3b80)
   * - G2
     - A 20 µA preamp cannot hold its noise and pole, and a slow pole is seen by neither the comparator bench nor the bit-window row
     - high
     - Preamp at 25 µA with loads raised to keep its gain and common mode; the window bench also reads the preamp's output referred to its input at the bit-8 and bit-7 strobes, and the bit_window row holds the worst of that and the residue at vx
     - project rows preamp_noise (at most 200 µV at tt), preamp_pole (at most 1.5 ns at slow and 85 °C) and bit_window
     - Met: preamp at 25.4 µA with a pair of 30/0.24, not the planned wider pair, which made the pole too slow (failure log). Noise 191 µV at tt against 200 µV, pole 1.42 ns at slow and 85 °C against 1.5 ns; the window bench's worst of residue and preamp output at the bit-8 and bit-7 strobes is 0.073 mV against 1.17 mV (clean-clone CI at commit c2a3b80, extracted array, routed logic). The major carry's transistor DNL at slow, run again, is -0.201 LSB without mismatch and -0.330 and -0.198 LSB at samples 1 and 2 (``make transitions`` rows at slow, commit 1fb9c98; transition note)
   * - G3
     - The 10-bit trim range would be three times short with the 9-bit's taps
     - high
     - Taps about 126 mV apart in the 10-bit version
     - 10-bit trim bench's step and range
     - Open: the 10-bit version is not built
   * - G4
     - The Vcom kick grows in the 10-bit version
     - medium
     - At least 24 pF of Vcom decoupling, switches sized with it, a second-harmonic row at slow
     - 10-bit second-harmonic bench
     - Open: the 10-bit version is not built
   * - G5
     - The redundancy had no margin for noise and disturbance
     - medium
     - MSB step at the first strobe at most 12 LSB, 4 LSB kept for the rest
     - planted-error bench at ±12 LSB; MSB-step row
     - Open: the 10-bit version is not built

The cross-checks
----------------

Cases of the review's fifth round, held against the cross-checks as landed.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - H1
     - A seed is another die in another deck: the model's comparator deck placed its blocks in an order of its own, so the transition bench's four differences moved together by +1.1 and -0.5 LSB at tt samples 1 and 2, and no per-die comparison of model and transistors could be made
     - medium
     - gansa_analog lists the comparator's blocks first, and every deck that switches mismatch on places the blocks in that order ahead of any other device: the model's comparator deck the first four, its front end and the trim front end all ten, the converter decks through gansa_analog. The model's plate weights are read on vx - refn, which the comparator decides on
     - design row same_die (same-die bench, at most 0.1 LSB, tt, two samples); design row transitions_typical
     - Met in the design runs: the trim search's untrimmed offset and the model's threshold, both referred to the input, differ by 0.0996 and 0.096 LSB at tt samples 1 and 2, a constant offset between the trim front end's first strobe and the model, 0.0004 LSB inside the row (``make same-die`` at commit 124972b, 26 December 2026, extracted array); 0.0137 and 0.0215 LSB after the energy work, whose changed device counts draw other dies (``make same-die`` at commit 1fb9c98); 0.014 and 0.115 LSB with the weights read on vx (commit 2bc9bce). With mismatch the transition differences are those without it, transitions_typical 0.125 LSB at both samples, where the four differences had moved together by +1.1 and -0.5 LSB (``make transitions`` at commit 124972b)
   * - H2
     - The model misses the front end's memory at slow: transitions 0.125 to 0.325 LSB under the model's, refn still about 0.1 mV from its final value at the first strobe after the MSB step's dip, and the transistors' code 255 within about 0.05 LSB of the DNL limit on the worst of nine dies
     - high
     - The memory bench found the path, Vcom through the trim array's plates behind minimum tap switches, which was a circuit fault: the tap switches are sized with their plates. The model's injection is fitted to the sampled and the previous level. Transition rows after near and far frames at tt, slow and fast, and a transistor DNL row at slow with two samples
     - ``make memory`` at slow and fast; design rows transitions_tt, transitions_slow, transitions_fast and transistor_dnl_slow
     - Met in the design runs: at the major carry's first strobe at slow the shift after frames at codes 0 and 511 went from -0.094 and +0.089 LSB to +0.023 and -0.023 LSB, and refn at the first strobe is within 0.005 mV of its half-clock value, where it was 0.16 mV away (``make memory`` at commits 05f265b and 4b17f14). transitions_tt 0.125, transitions_slow 0.175 and transitions_fast 0.075 LSB against 0.2; the transistors' DNL of code 255 at slow -0.169 LSB without mismatch and -0.227 and -0.208 LSB at samples 1 and 2, so the major carry was not moved (``make transitions`` at commit 124972b, 26 December 2026, extracted array). Every CI row held at every corner with its samples, and both configurations ended SIGNOFF PASS (clean-clone CI at commit ab6b454, 1530 s): model SNDR at least 53.58 dB, DNL within -0.303 and +0.273 LSB, agreement 0 LSB, residual offset at most 0.33 LSB. After the energy work the slow rows were run again: transitions_slow 0.175 LSB at every run and the transistors' DNL of code 255 -0.201, -0.330 and -0.198 LSB without mismatch and at samples 1 and 2, 0.10 to 0.15 LSB under the model's (``make transitions`` rows at slow, commit 1fb9c98). The memory bench was not run again

Found while building the model
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - E1
     - The extracted coupling of p7 to vx is 1.412 fF a unit against 1.389 fF on p8, so the bit-7 carry is heavy, most of all at fast where the MIM is smallest; the model's DNL reached 0.515 LSB at fast, sample 8
     - high
     - Track order chosen from 48 extracted orders, bridge drawn 0.2 fF above its formula to centre the carries over the corners; p8 brought to the others' coupling by stubs under the vx bar (E6)
     - rows dnl_high and dnl_low at every corner with ten samples; project row seam_dnl
     - Met: DNL within -0.258 and +0.455 LSB (clean-clone CI at commit c2a3b80, model with parameters from the extracted array). The bit-7 carry is still 0.12 LSB heavy at fast, and the +0.455 LSB is that carry at fast sample 2

Found while cross-checking
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - E2
     - An input 0.2 V under ground at the 1.98 V supply puts 2.18 V across the sampling PMOS (gate to input, whole hold), the vref switches and two bootstrap devices (while tracking)
     - medium
     - Not made: the datasheet limits the input to vdd - 1.98 V to 1.6 V, so it must be clamped outside the macro at the highest supply. A redesign that keeps every 1.8 V gate off vdd against vin is proposed in the failure log
     - overrange bench (rows overrange_clipping and overrange_recovery); a copy of its deck that saves the input side's nodes
     - Open. Codes clip to 0 and 511 and the frames after them are right at every corner (whole ``signoff run`` in CI at commit b1a2326, 25 December 2026, extracted array); overstress seen at fast (failure log)
   * - E3
     - ngspice draws each device's mismatch in the order that it expands the netlist, so the model's block decks and the converter's deck get different draws from one seed; a model sample is a sound sample of the kit's mismatch but not the same die as the transistor run of that seed
     - low
     - Answered by H1: every deck that switches mismatch on places the blocks in the order of gansa_analog
     - same-die bench; transition bench with samples
     - See H1

Found in the energy work
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 15 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Answered by
     - Last result
   * - E4
     - At 1.2 µA a branch the bias mirror and the preamp tail ran in weak inversion, where 4 mV of threshold mismatch moves the tail current by 17 %. The preamp's common mode had a sigma of 60 mV at slow, and at slow sample 8 it rose to 0.571 V and the latch found no decision within 8 ns near its threshold
     - high
     - Mirror devices and tail fingers at L 4 µm, out of weak inversion
     - model bench at slow with ten samples (its comparator deck); row comparator_decision
     - Met: over 30 seeds at slow the common mode's sigma fell from 60 to 20 mV (operating points of the bias and preamp), the model bench at slow ran all ten samples, and comparator_decision is at most 2.62 ns (clean-clone CI at commit c2a3b80)
   * - E5
     - With a third of the current, a full-scale step left the pair's common source and its well moving through the MSB settling window, and refn, floating behind the pair's gate, followed them: msb_settling 1.8 to 2.4 mV at fast and at tt and 85 °C
     - high
     - Pair halved to 30/0.24 with 1 pF from its well to vs; 12 fF on each output and the tail at 22 bias units to hold the noise that the smaller pair had raised (failure log, three attempts before the fix)
     - rows msb_settling (both configurations) and msb_settling_low_supply; project rows preamp_noise and preamp_pole
     - The fall and rise within 36 ns were cured, but a slower tail remained (E7). preamp_noise 191 µV and preamp_pole 1.42 ns (clean-clone CI at commit c2a3b80)
   * - E6
     - The major carry is light by about 0.2 LSB at every corner from p8's smaller coupling to vx (E1), which the earlier draws of the mismatch had hidden: once the energy work changed the order of the draws, a die at tt read -0.485 LSB at code 255
     - high
     - p8's track in the two outer core columns reaches a 5 µm metal2 stub under the vx bar, 0.267 fF in all
     - rows dnl_high and dnl_low at every corner with ten samples; ``signoff extract``
     - Met: without mismatch the major carry is +0.003, -0.049 and +0.079 LSB at tt, slow and fast by the model's weights, where it was -0.20, -0.22 and -0.16 (commit 1981256). Over 30 samples the major carry's DNL is within -0.18 and +0.39 LSB (clean-clone CI at commit c2a3b80). On the transistors at slow the carry reads 0.10 to 0.15 LSB narrower than in the model (transition note)
   * - E7
     - Full-scale MSB step at 1.62 V and -40 °C: the tail, near triode, kicks vbp for a microsecond; 1.29 to 1.99 mV against the settled value
     - high
     - 8 pF of gate from vbp to vdd
     - settling rows read after a 4 µs hold
     - Met: at most 0.63 mV, start-up at most 6.7 µs (clean-clone CI at commit c2a3b80, extracted array)
