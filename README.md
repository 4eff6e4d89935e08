# Gansa

Gansa is a 9-bit, 2 MS/s single-ended charge-redistribution SAR ADC hard macro with production offset trim, on SKY130, for a multi-phase power-management chip that samples inductor current and output voltage once per switching cycle. It runs from 1.62 to 1.98 V over -40 to 85 °C, takes a 1.2 V reference and a 26 MHz clock, and converts in 13 clocks. The input spans 0 to 1.2 V around Vcom = 0.6 V, so 1 LSB is 2.34 mV. The analog blocks are hand-written SPICE on the kit's devices and the SAR logic is SystemVerilog.

```
 vin ─100Ω─ TG sampler a plate (bootstrapped lvt NMOS ∥ PMOS) ◄── bootstrap ◄── START
               │ plate decoders (START, STOP, bit)
   MSB 16-8-4-2-1 + 1 extra unit ══ vx ══ bridge ══ y ══ LSB 8-4-2-1 + dummy
                                    │                │ (LSB plates and y grounded while tracking)
 vref ─10Ω─┬─ Vcom divider ── vcom ─┴─ sample switches ─┴─ ground
           └─ trim divider ── t1, t2 ── 6-bit trim array ── refn
                                    │                        │
                              PMOS-input preamp (poly loads) ◄── constant-gm bias
                                    │
 clk ─50Ω─ clock buffer ──► PMOS-input StrongARM + SR latch ── comp
                 │                                              │
                 └──────────► SAR logic (register, frame sequencer, output register,
 rst_n ─────────────────────► reset synchroniser) ──► code[8:0], valid
```

## Results

Figures from the whole `signoff run` of `signoff/cdac.toml` and `signoff/gansa.toml` in CI (`.ci/run`, empty HOME) on a clean clone of commit c2a3b80, 26 December 2026, with every bench at the tolerance that its convergence check chose (`doc/accuracy.md`). The capacitor array (units, bridge, plate switches, samplers and y switch) is simulated from its extracted layout, capacitance only, in every bench that holds it, and every other block is on its schematic with junction areas, so signoff's "on the schematic" is left out of the status. The window bench runs the logic as the flow routed it, as kit cells on transistors with each net's routed wire capacitance. The model rows come from the real-number model with parameters measured on those transistors at the same corner and sample. Both configurations end SIGNOFF PASS: every row met, DRC clean, LVS match, and the four planted faults caught (the bridge's plates swapped, caught by LVS; the bridge left at one unit, caught by the model's DNL; the latch tail at minimum width, caught by the comparator row; an index slip in the SAR register's OR chain, caught by the logic bench). Ranges run over the corners, temperatures and samples of each row.

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| convert_typical | at most 1.5 | 0 LSB | tt | extracted array | met |
| convert_corners | at most 1.5 | 0 LSB | tt | extracted array | met |
| comparator_decision | at most 4 | 0.44758 to 2.6238 ns | slow temp=-40 | schematic | met |
| msb_settling | at most 1.17 | 0.1397 to 0.6282 mV | tt temp=85 | extracted array | met |
| supply_current | at most 300 | 38.097 uA | tt | extracted array | met |
| reference_current | no limit | 8.8574 uA | tt | extracted array | measured (stretch) |
| bias_startup | at most 10 | 5.0798 to 6.6706 us | slow temp=-40 | schematic | met |
| residual_offset | at most 1.5 | 0.052 to 0.3635 LSB | fast sample 1 | extracted array | met |
| sndr | at least 49.9 | 53.618 to 54.362 dB | fast sample 2 | model | met |
| sndr_typical | at least 52 | 53.683 to 54.362 dB | tt sample 2 | model | met (stretch) |
| dnl_high | at most 0.5 | 0.1063 to 0.4547 LSB | fast sample 2 | model | met |
| dnl_low | at least -0.5 | -0.2576 to -0.121 LSB | slow sample 8 | model | met |
| inl_high | at most 1 | 0.0826 to 0.3639 LSB | fast sample 2 | model | met |
| inl_low | at least -1 | -0.3036 to -0.1117 LSB | fast sample 2 | model | met |
| inl_ideal | no limit | -4.1364 to 2.8788 LSB | tt sample 1 | model | measured (stretch) |
| model_agreement | at most 1 | 0 LSB | tt | model and extracted array | met |
| logic_bench | at most 0 | 0 | tt | RTL on the ideal model | met |
| logic_reset | at most 0 | 0 | tt | RTL in Icarus | met |
| logic_setup_slack | at least 0 | 0.3533 ns | tt | routed logic | met |
| logic_hold_slack | at least 0 | 0.2278 ns | tt | routed logic | met |
| logic_routing | at most 0 | 0 | tt | routed logic | met |
| bridge_floor (project) | at least -100 | -61.616 to -56.593 mV | slow temp=-40 | extracted array | met |
| settled_reference (project) | at most 0.117 | 0.0038 to 0.0419 mV | slow temp=-40 | extracted array | met |
| settled_reference_low_supply (project) | at most 0.117 | 0.0102 to 0.0489 mV | fast temp=-40 vdd=1.62 | extracted array | met |
| bit_window (project) | at most 1.17 | 0.034405 to 0.073171 mV | slow temp=-40 | extracted array, routed logic | met |
| preamp_pole (project) | at most 1.5 | 1.423 ns | slow temp=85 | schematic | met |
| preamp_noise (project) | at most 200 | 191.09 uV | tt | schematic | met |
| energy_vdd (project) | at most 42 | 38.097 uA | tt | extracted array | met |
| energy_vref (project) | at most 9 | 8.8574 uA | tt | extracted array | met |
| trim_step (project) | at least 0.54, at most 0.66 | 0.5767 to 0.6237 mV | slow sample 1 | extracted array | met |
| bridge_seam (project) | at least -0.25, at most 0.25 | 0.01979 to 0.11983 LSB | slow | extracted array | met |
| seam_dnl (project) | at most 0.5 | 0.1365 LSB | tt | model | met |
| overrange_recovery (project) | at most 1.5 | 0 LSB | tt | extracted array | met |
| overrange_clipping (project) | at most 1.5 | 0 LSB | tt | extracted array | met |
| comparator_low_supply (project) | at most 4 | 1.6028 to 1.7448 ns | fast temp=85 vdd=1.62 | schematic | met |
| msb_settling_low_supply (project) | at most 1.17 | 0.5544 to 0.6255 mV | tt temp=85 vdd=1.62 | extracted array | met |
| bias_startup_low_supply (project) | at most 10 | 4.9416 to 5.6395 us | fast temp=-40 vdd=1.62 | schematic | met |

The datasheet, `doc/datasheet.md`, has every row's min, typical and max, the offset before and after trim, the noise estimates, the spectrum and linearity plots, the power by block and the figure of merit, 94 fJ a conversion step at typical against the 105 fJ of the plan's budget and about 85 fJ for the open SKY130 9-bit peer.

The whole CI run took 971 s (16.2 minutes) on 8 cores, under the 25 minutes that the plan allows for both 9-bit configurations, with nothing else running on the machine. The settling bench now holds each step for 4 µs at reltol 1e-4 and runs at typical as well as fast transistors at 1.62 V, and costs 2.6 core-minutes where it cost 3.1. The table gives each bench's time in the converter's spec check and, in its last line, the array's own configuration, read by `tools/bench_times.py` from the run folders' file times. Before the spec check, `make test` spends about 2 minutes on the flow behind the routed logic, with the short tests beside it, and about 40 s on the array's configuration; the three planted faults of the converter take about 80 s more.

| Bench | Runs | Longest run (s) | Core time (min) |
|---|---|---|---|
| agreement | 3 | 190 | 9.4 |
| comparator | 8 | 3 | 0.3 |
| convert | 3 | 171 | 8.4 |
| dac_settling | 10 | 23 | 2.6 |
| flow | 1 | 85 | 1.4 |
| headroom | 1 | 0 | 0.0 |
| logic | 1 | 0 | 0.0 |
| model | 31 | 66 | 30.4 |
| overrange | 3 | 135 | 6.5 |
| seam | 3 | 4 | 0.2 |
| startup | 8 | 2 | 0.3 |
| supply | 1 | 502 | 8.4 |
| trim | 18 | 111 | 28.1 |
| window | 2 | 205 | 6.6 |
| dac_settling | 6 | 18 | 1.7 |
| all | | | 104.3 |

A frame of the whole converter (500 ns, transistors with the logic in d_cosim) takes about 13 s of one core at worst (convert's 6.5 µs took 171 s in that run). A model run takes 66 s at most, and a trim sample at most 111 s of one core.

## Layout

![Capacitor array, 105.7 x 57.6 um](doc/cdac_layout.png)

The drawn core is `cdac`, placed by `layout/cdac.tcl` from the kit's MIM and MOS generators. The MSB section (32 units with vx on top) and the LSB section (16 units with y on top) are each common-centroid in a full ring of dummies, with the bridge between them. vx and y run on metal 4 over their own sections. y stays wholly inside the cell, and vx leaves it on the left, away from y. The LSB plate wires come down under their own section only. The switches sit in rows along the bottom edge with their wells and taps. The bridge was resized from the extraction: Cpy = 31.3 fF and Cxy = 1.23 fF give Cb = 22.0 fF (3 x 3.34 um) by Cb + Cxy = (16 Cu + Cpy) / 15, against one 19.85 fF unit sized for the estimated 10 fF and 2 fF. It is drawn 0.2 fF larger (3 x 3.37 um), which centres the carries of the upper bits over the corners (failure log).

## Power

At typical the converter draws 38.1 µA from vdd and 8.86 µA from vref while converting, 79.2 µW, where it drew 110.3 and 32.0 µA (supply bench in the CI run above). That is 94 fJ a conversion step with the model's median SNDR of 54.22 dB at typical, against 287 fJ before and the plan's budget of 105 fJ. The stretch of 85 fJ, about the figure of the open SKY130 9-bit peer, is not reached. The supply design bench (`make supply-blocks`) runs the supply bench's frame, the whole converter with the logic as kit cells on transistors and a code near a quarter of the range, with every block on an ammeter of its own. Both columns are its runs at typical, before at commit 217b29f and now at commit 1fb9c98, on the extracted array. The strings of that run were xhigh_po. They are now high_po at W 0.35 µm of the same resistance, because xhigh_po led ngspice to false operating points (failure log), and the supply bench of the CI run below gives the totals with them.

| Block | Supply | Budget (µA) | Before (µA) | Now (µA) | What changed |
|---|---|---|---|---|---|
| Preamp | vdd | at most 26 | 81.66 | 25.40 | tail at 22 bias units of 1.2 µA, loads raised to 49 kΩ, pair 30/0.24 with 12 fF on each output |
| Bias | vdd | at most 3 | 10.66 | 2.45 | 1.2 µA a branch from a 50 kΩ source resistor, mirror at L 4 µm |
| Logic | vdd | | 12.14 | 6.45 | clocks gated group by group, frame counter folded into the SAR register |
| Clock buffer | vdd | | 3.55 | 1.59 | logic stage 2/1 µm for the gated clock load |
| Latch, drivers, bootstrap, top-plate and trim buffers | vdd | | 2.25 | 2.22 | |
| Logic, clock, latch, drivers and bootstrap | vdd | at most 12 | 17.94 | 10.25 | |
| Vcom string | vref | at most 6 | 19.82 | 5.66 | 212 kΩ, decoupling from 8 to 16 pF |
| Trim tap string | vref | at most 1 | 9.95 | 0.94 | 1.27 MΩ, a string of its own |
| Array reference charge | vref | | 2.25 | 2.27 | |
| vdd in all | | at most 42 | 110.26 | 38.10 | |
| vref in all | | at most 9 | 32.02 | 8.88 | |

The logic gives each group of flip-flops only the edges that move it, through the kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`), because every flip-flop took every edge and an idle one draws 0.24 µA at 26 MHz.

| Group | Flip-flops | Edges a frame |
|---|---|---|
| START, sample | 2 | 13 |
| Trim step (falling edge) | 1 | 13 |
| SAR register, bits 8 to 4 | 5 | 6 (clocks 3 to 7 and 12) |
| SAR register, bits 3 to 0 and the end flip-flop | 5 | 6 (clocks 7 to 12) |
| Reset synchroniser, primed, valid, clock 0 | 5 | 2 (clocks 12 and 0), every edge until reset is released |
| Code | 9 | 1 (clock 12 of a kept frame), behind the previous group's gate |

The SAR register's trial bit times clocks 3 to 12, and the frame sequencer tells clocks 0 to 2 apart with START, sample and the clock 0 flip-flop. The flow builds no clock tree, so the clock pin and each gate drive their flip-flops directly.

## Sign-off

The project needs the sign-off command `signoff`, installed on the build machine. `signoff/cdac.toml` holds the drawn array to zero DRC errors, an LVS match and its settling row on the extraction, and checks that its planted layout fault is caught. `signoff/gansa.toml` runs every bench of the converter at the specification's corners, with the array simulated from its extraction, and holds each figure to the specification's limits. It also checks that its three planted faults, in the array's bridge, the latch and the SAR register, are caught. The limits are the locked copies in `signoff/cdac.limits.toml` and `signoff/gansa.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and CI prints that list.

## Use

Two commands do all the set-up on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | Builds the logic and the array's layout and converts ten DC inputs at typical on the transistors, printing each frame's ideal code and the converter's code (about 5 minutes of one core) |
| `make layout` | Draws the capacitor array from `layout/cdac.tcl` in Magic, into `build/gds/cdac.gds` |
| `make logic-routed` | Runs the OpenROAD flow on the logic and writes its routed netlist, with the clock gates, port buffers and each net's wire capacitance, as kit cells for the window bench (about 2 minutes of one core) |
| `make test` | Python tests, logic tests, planted trim bugs, the layout and the routed logic, then the whole `signoff run` of the array and of the converter |
| `make crossings` | Runs each block's shortest bench and the converter at the crossings of the ranges, outside CI (about 25 minutes on two cores); the figures are in `doc/crossings.md` |
| `make distortion` | Runs the design bench of the slow-corner distortion at slow and tt, outside CI |
| `make distortion-sine` | A 128-point near-Nyquist sine through the whole converter on transistors at slow (about 45 minutes of one core) beside the model's noise-free SNDR at slow |
| `make accuracy` | The convergence check: each bench read in millivolts or fractions of an LSB at its deck's tolerance and at a tenth of it, at its corner of least margin (about 45 minutes on two cores); the table is in `doc/accuracy.md` |
| `make cross-extract` | Extracts the array a second time with KLayout-PEX's 2.5D engine (in a Python 3.12 venv under `build/`, installed from PyPI the first time) and runs the seam deck on both extractions (about a minute); `doc/cross_extraction.md` |
| `make transitions` | Bisects six transition levels on the transistors, each after a frame at its own level and after a far one, beside the noise-free model at tt, slow and fast and with two mismatch samples at tt and slow, with the transistors' DNL of codes 255 and 256 (about 60 minutes on eight cores); `doc/transitions.md` |
| `make memory` | The front end's memory at the major carry after frames at codes 0, 256 and 511, at 26 and 13 MHz, and in diagnostic copies that hold one path still, at slow and fast (about 15 minutes on eight cores); `doc/transitions.md` |
| `make same-die` | The trim search's untrimmed offset beside the model's threshold at tt, two mismatch samples (about 2 minutes on two cores); `doc/transitions.md` |
| `make datasheet` | Redraws the datasheet's spectrum and linearity plots and prints its table of rows from a finished `make signoff` |
| `make layout-png` | Redraws `doc/cdac_layout.png` from the GDS with KLayout's Python module (`PYTHON_EXE`) |
| `make supply-blocks` | Runs the supply bench's frame at typical with every block on its own ammeter and prints each block's average current (about 7 minutes of one core) |

The tools are ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, Magic, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy and the sky130A PDK under `PDK_ROOT`. The datasheet's plots also need matplotlib. `.ci/run` installs the Debian packages that the build uses and NumPy if it is missing, and calls `make test`.

## Views

| View | Path | Comment |
|---|---|---|
| Schematic netlists | `cells/*.spice` | one block a file; `cdac` is the drawn array, `dac` joins it to the plate decoders and carries the estimated vx wire load outside it |
| Layout | `layout/cdac.tcl` | Magic script of the capacitor array from the kit's generators; GDS and extraction stay in `build/`; DRC, LVS and extraction by `signoff/cdac.toml` |
| Logic | `rtl/*.sv` | synthesisable, with four of the kit's clock gates; runs in ngspice through d_cosim |
| Gate netlists | `build/logic/gansa_logic_gates.spice`, `build/logic/gansa_logic_routed.spice` | the first built by `make logic` with Yosys onto sky130_fd_sc_hd and simulated on transistors in the supply bench; the second is the flow's routed netlist with its wire capacitance from the SPEF, written by `make logic-routed` for the window bench; both by `tools/gates_spice.py` |
| Benches | `benches/*.sp`, `benches/*.cir`, `benches/*.py` | plain ngspice decks, the deck fragments of the command benches, and the command benches (model, agreement, seam, residual offset, logic); every converter bench simulates the extracted array. The flow bench's script, `flow/harden.py`, stays beside the flow's configuration |
| Design benches | `design/*.toml`, `design/*.mk` | crossings, distortion, the transistor sine, the convergence check, the second extraction, the transition levels, the front end's memory and the same-die check, run outside CI |
| Trim procedure | `tools/trim.py` | production offset trim |
| Model | `model/*.sv`, `benches/model.py`, `benches/model_blocks.py` | real-number SystemVerilog of the analog part, run with the RTL in Icarus; its parameters come from block runs at the corner and sample |
| Measurements | `tools/spectrum.py`, `tools/histogram.py`, `tools/records.py` | FFT and SNDR, histogram DNL and INL, with known-answer tests in `tests/test_measure.py` |
| Logic flow | `flow/` | the stock OpenROAD flow of the synthesised logic on sky130_fd_sc_hd, without a clock tree; results in `build/flow/` |
| Datasheet | `doc/datasheet.md` | plots by `tools/datasheet_plots.py`, table by `tools/datasheet_table.py` |
| Design notes | `doc/accuracy.md`, `doc/cross_extraction.md`, `doc/transitions.md`, `doc/crossings.md`, `doc/failures.md`, `doc/design_review.rst` | convergence check (table by `tools/accuracy_table.py`), second extraction, transition levels with the front end's memory and the same-die check, crossings, failure log, review table |

## Open items

Every row of both configurations in `signoff/` is met, so `signoff/pending` is empty. Of the design rows of `design/transitions.toml` (outside CI), transitions_slow, transistor_dnl_slow and same_die were run again after the energy work and are met; transitions_tt, transitions_fast and transitions_typical were met at commit 124972b and were not run again. These are recorded but are not rows of CI:

- The trim range is 31 steps each side: 17.9 to 18.3 mV at fast, 18.5 to 18.7 mV at tt and 19.0 to 19.3 mV at slow (trim bench in the CI run above), so it falls short of the specification's 18.6 mV by up to 3.9 % at fast. It covers the untrimmed offsets seen, 0.59 to 8.55 mV, which grew with the halved preamp pair (about 3 mV of sigma). The step itself is held by the trim_step row.
- The extracted coupling of each MSB plate to vx is not the same per unit: p7 has 1.410 fF a unit against 1.391 fF on p8 beside their MIMs, from the tracks and stubs under the top-plate straps. p8 is brought to 1.407 fF a unit by two metal2 stubs under the vx bar (0.267 fF in all), which centres the major carry at +0.003, -0.049 and +0.079 LSB without mismatch at tt, slow and fast (model weights, `signoff sim signoff/gansa.toml model --samples 0` at commit 1981256). The bit-7 carry is still 0.12 LSB heavy at fast, where the MIM is smaller, and the bridge stays drawn 0.2 fF above its formula to centre it against the slow corner's carries (failure log).
- The bit-7 carry (code 127) holds the least DNL margin: +0.455 LSB in the model at fast sample 2 (dnl_high, 0.045 LSB inside the row), where the carry's excess at fast meets that die's mismatch. The major carry (code 255) reads -0.18 to +0.39 LSB over the 30 samples, and the low side is at worst -0.258 LSB (code 447 at slow sample 8, CI run above). On the transistors at slow the major carry reads 0.10 to 0.15 LSB narrower than in the model (transition note). A die's mismatch moves a carry by about 0.15 LSB (one sigma), and every change of a block's device count draws other dies: the preamp's bias-line capacitor drew these, where the run before it had +0.424 LSB at fast sample 10 and -0.318 LSB at worst.
- The flow's setup slack at the slow Liberty view, 0.353 ns since the logic's clocks were gated (0.165 ns in the CI run above), comes with 2.5 ns allowed from the clock pin to the plate outputs, inside the plan's 3 ns from clock edge to a plate moving. The set flip-flops of start and sample take 1.4 ns to a rising output at that view. Bit 8 sits behind a clock gate and is stored inverted on a reset flip-flop, which rises 0.5 ns sooner.
- The top-plate switches are 2 µm, a compromise: at 4 µm the slow-corner second harmonic near Nyquist was -70.7 dBc, but the fast corner read the centre of code 128 as 127. That is the bit-7 carry, which the model finds 0.2 LSB heavy at fast with the 2 µm switches from the plate coupling above; the 4 µm switches were not run in the model. At 2 µm it is -63.6 dBc (tracking design bench, extracted array) and every code is right.
- The 2 µm top-plate switches raised the sampler bench's largest plate time constant from 0.105 to 0.137 ns at tt (0.117 and 0.148 ns at slow and fast), with a spread of at most 0.011 ns against the 0.3 ns that design review case R1 allows. The sampler bench feeds no row.
- Magic puts 1.38 to 1.41 fF between the two plates of every MIM unit beside the kit's device. KLayout-PEX's 2.5D engine on the same GDS, with the MIMs left to the kit's model, finds 0.64 to 0.67 fF, so about 0.74 fF a unit (0.83 fF on the bridge) is the device counted a second time by Magic and the rest is wiring. The bridge is sized against Magic's figures on both sides, so the excess largely cancels: the seam is +0.073 LSB on Magic's extraction against +0.032 LSB on KLayout-PEX's at tt (`make cross-extract` at commit 8ea66b3, extracted array). Every bench still simulates Magic's extraction.
- The preamp's two rows have little margin: its noise is 191.1 µV at tt against 200 µV and its pole 1.42 ns at slow and 85 °C against 1.5 ns. Noise and pole trade through the output capacitance at a given current, so the margin can be widened only with current, and the preamp already takes 25.4 of its 26 µA. Its gain is 7.0 to 7.5 at 85 °C (headroom bench, schematic).
- The MSB step's slow tail is cut, not gone. The preamp's bias line has 8 pF of gate to vdd, which leaves a fifth of the kick that the tail put on it, but vx - refn is still 0.43 mV from its settled value 36 ns after a full-scale step and 0.28 mV after 1 µs at fast, 1.62 V and -40 °C, against 0.09 and 0.11 mV with vbp held by a diagnostic capacitor (copies of the settling deck at commit 3ccac84, extracted array; failure log). A larger capacitor would take the bias start-up past its 10 µs row, because the bias recovers it through about 170 kΩ. The start-up now takes up to 6.7 µs, where it took 2.3 µs (startup bench on the schematic, CI runs of c2a3b80 and b8d852d).
- The model's comparator noise is the preamp's alone, from `.noise`. The latch's noise and the noise of the reference and the dividers are not in it.
- An input under ground at the highest supply overstresses the input side: at -0.2 V and 1.98 V the sampling PMOS, the vref switches and two bootstrap devices see 2.18 V (overrange bench at fast, failure log). Codes clip and recover at every corner, and the datasheet limits the input to vdd - 1.98 V to 1.6 V. The input side is not redesigned for it.
- A seed is one die in every bench: every deck that switches mismatch on places the blocks in the order of `gansa_analog`, the comparator's first (review case H1). The same-die check holds the trim search's untrimmed offset and the model's threshold within 0.1 LSB and is met at 0.014 and 0.022 LSB at tt samples 1 and 2 (`make same-die` at commit 1fb9c98, transition note). Every change of a block's device count changes the draws of the blocks after it, so a design change brings new dies into the mismatch rows.
- The model carries the front end's memory of the previous frame as a term of the sampled injection, about 0.01 LSB after a frame at the far end, against ±0.02 LSB at the major carry's first strobe on the transistors at slow and fast since the trim plates' switches were widened (`make memory`). Transitions decided at the last strobe keep more: 256/257 sits 0.11 LSB higher after a frame at code 0 than after one at its own level, at tt and at slow, where the model moves it by 0.008 LSB. The transition rows still hold within 0.2 LSB at every corner (`make transitions`, transition note).
- When START falls, vx still dips by 320 mV at slow for a few ns, because the plates going to ground settle in about 0.3 ns and the MSB plate's PMOS vref switch in about 2 ns. refn recovers from the dip within a few ns since the fix, and vx - refn at the first strobe is within 0.005 mV of its value with the clock halved.
- The sine bench runs at reltol 1e-4, chosen from the review's 1e-3 against 1e-4 run. 1e-4 against 1e-5 has not been run, and neither has the tracking bench's pair.
