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

Figures from the whole `signoff run` of `signoff/cdac.toml` and `signoff/gansa.toml` in CI (`.ci/run`, empty HOME) on a clean clone of commit ab6b454, 26 December 2026, with every bench at the tolerance that its convergence check chose (`doc/accuracy.md`). The capacitor array (units, bridge, plate switches, samplers and y switch) is simulated from its extracted layout, capacitance only, in every bench that holds it. Every other block is on the schematic with junction areas, and the vx wire outside the array keeps an estimated 40 fF. The window bench runs the logic as the flow routed it, as kit cells on transistors with each net's routed wire capacitance. The model rows come from the real-number model with parameters measured on those transistors at the same corner and sample. Both configurations end SIGNOFF PASS: every row met, DRC clean, LVS match, and the four planted faults caught (the bridge's plates swapped, caught by LVS; the bridge left at one unit, caught by the model's DNL; the latch tail at minimum width, caught by the comparator row; an index slip in the SAR register's OR chain, caught by the logic bench).

| Row | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| convert_typical | at most 1.5 LSB | 0 LSB | tt | extracted array | met |
| convert_corners | at most 1.5 LSB | 0 LSB | tt, slow (45 % duty), fast | extracted array | met |
| comparator_decision | at most 4 ns | 2.48 ns | slow, 85 °C | schematic | met |
| msb_settling | at most 1.17 mV | 0.75 mV | slow, 85 °C | extracted array | met (also in `signoff/cdac.toml`) |
| supply_current | at most 300 µA | 110 µA | tt | extracted array | met |
| reference_current | reported | 32.0 µA | tt | extracted array | reported |
| bias_startup | at most 10 µs | 0.30 µs | slow, -40 °C | schematic | met |
| residual_offset | at most 1.5 LSB | 0.33 LSB | slow, sample 4 of 6 | extracted array | met at tt, slow and fast |
| sndr | at least 49.9 dB | 53.58 dB | fast, sample 10 of 10 | model | met |
| sndr_typical (stretch) | at least 52 dB | 53.91 dB | tt, sample 10 | model | met |
| dnl_high, dnl_low | within ±0.5 LSB | +0.273, -0.303 LSB | fast sample 9, tt sample 10 | model | met |
| inl_high, inl_low | within ±1 LSB | +0.270, -0.325 LSB | fast sample 4, tt sample 10 | model | met |
| inl_ideal (printed) | | -2.42 to 2.11 LSB | | model | untrimmed offset included |
| model_agreement | at most 1 LSB | 0 LSB | every corner | model and extracted array | met |
| logic_bench | 0 failures | 0 | | RTL on the ideal model | met |
| logic_reset | 0 unknown outputs | 0 | | RTL in Icarus | met |
| logic_setup_slack | at least 0 ns | 0.165 ns | ss, -40 °C, 1.60 V Liberty | routed logic | met |
| logic_hold_slack | at least 0 ns | 0.142 ns | ff, -40 °C, 1.95 V Liberty | routed logic | met |
| logic_routing | 0 violations | 0 | | routed logic | met |
| bridge_floor (project) | at least -100 mV | -55.2 mV | slow, -40 °C | extracted array | met |
| bridge_seam (project) | -0.25 to 0.25 LSB | +0.108 LSB | slow | extracted array | met |
| seam_dnl (project) | at most 0.5 LSB | 0.136 LSB | tt, no mismatch | model | met |
| trim_step (project) | 0.54 to 0.66 mV | 0.577 to 0.633 mV | fast and slow | extracted array | met at every corner and sample |
| bit_window (project) | at most 1.17 mV | 0.023 mV | slow, 85 °C | extracted array, routed logic | met; MSB switch gate 1.16 to 1.18 ns after the clock edge |
| overrange_clipping (project) | at most 1.5 LSB | 0 LSB | every corner | extracted array | met: -0.2 V reads 0, 1.4 V reads 511 |
| overrange_recovery (project) | at most 1.5 LSB | 0 LSB | every corner | extracted array | met |
| comparator_low_supply (project) | at most 4 ns | 1.80 ns | fast at 1.62 V, 85 °C | schematic | met |
| msb_settling_low_supply (project) | at most 1.17 mV | 0.66 mV | fast at 1.62 V, 85 °C | extracted array | met |
| bias_startup_low_supply (project) | at most 10 µs | 0.23 µs | fast at 1.62 V, -40 °C | schematic | met |

The datasheet, `doc/datasheet.md`, has every row's min, typical and max, the offset before and after trim, the noise estimates, the spectrum and linearity plots and the figure of merit (287 fJ a conversion step at typical).

The whole CI run took 1530 s (25.5 minutes) on 8 cores, under the 30 minutes that the plan allows, with nothing else running on the machine. A last clean-clone run at commit 8d5a11c, after the benches' set-up was shared among them, gave every figure the same in 1433 s. The run before it, at commit 313894f, failed on one item: signoff took the window bench's residue, which the trim fix had brought from 0.16 to 0.023 mV, for a figure printed without its unit's prefix (failure log). The previous release's clean-clone run took 1418 s (commit b1a2326) and the review's own run of it 2061 s, so a slower machine can take CI past 30 minutes; the trim bench (63 core-minutes) and the model bench (44) remain where time can be won. The table gives each bench's time in the converter's spec check and, in its last line, the array's own configuration, read by `tools/bench_times.py` from the run folders' file times. Before the spec check, `make test` spends about 2 minutes on the flow behind the routed logic, with the short tests beside it, and 20 s on the array's configuration; the three planted faults of the converter take another 91 s.

| Bench | Runs | Longest run (s) | Core time (min) |
|---|---|---|---|
| agreement | 3 | 265 | 13.1 |
| comparator | 8 | 4 | 0.4 |
| convert | 3 | 218 | 10.7 |
| dac_settling | 8 | 21 | 2.7 |
| flow | 1 | 126 | 2.1 |
| logic | 1 | 0 | 0.0 |
| model | 31 | 90 | 44.2 |
| overrange | 3 | 178 | 8.6 |
| seam | 3 | 4 | 0.2 |
| startup | 8 | 4 | 0.3 |
| supply | 1 | 591 | 9.8 |
| trim | 18 | 227 | 63.2 |
| window | 2 | 109 | 3.4 |
| dac_settling (array alone) | 6 | 25 | 2.4 |
| all | | | 161.1 |

A frame of the whole converter (500 ns, transistors with the logic in d_cosim) takes about 15 s of one core at worst (convert's 6.5 µs took 218 s in that run). Since that run the model and trim benches do less: in `signoff sim` at tt, three runs at a time, a model run took 69 to 74 s, of which the two block decks took about 47 s, and a trim sample read 38 to 43 frames of its four-clock front end (18 to 23 at the trim condition and 5 at each extreme), 2 to 2.5 minutes of one core.

## Layout

![Capacitor array, 105.7 x 57.6 um](doc/cdac_layout.png)

The drawn core is `cdac`, placed by `layout/cdac.tcl` from the kit's MIM and MOS generators. The MSB section (32 units with vx on top) and the LSB section (16 units with y on top) are each common-centroid in a full ring of dummies, with the bridge between them. vx and y run on metal 4 over their own sections. y stays wholly inside the cell, and vx leaves it on the left, away from y. The LSB plate wires come down under their own section only. The switches sit in rows along the bottom edge with their wells and taps. The bridge was resized from the extraction: Cpy = 31.3 fF and Cxy = 1.23 fF give Cb = 22.0 fF (3 x 3.34 um) by Cb + Cxy = (16 Cu + Cpy) / 15, against one 19.85 fF unit sized for the estimated 10 fF and 2 fF. It is drawn 0.2 fF larger (3 x 3.37 um), which centres the carries of the upper bits over the corners (failure log).

## Logic clocks

About half of the converter's switching current went into the logic's clock, because every flip-flop took every edge and an idle one draws 0.24 µA at 26 MHz. The logic now gives each group of flip-flops only the edges that move it, through the kit's integrated clock gate (`sky130_fd_sc_hd__dlclkp_1`).

| Group | Flip-flops | Edges a frame |
|---|---|---|
| START, sample | 2 | 13 |
| Trim step (falling edge) | 1 | 13 |
| SAR register, bits 8 to 4 | 5 | 6 (clocks 3 to 7 and 12) |
| SAR register, bits 3 to 0 and the end flip-flop | 5 | 6 (clocks 7 to 12) |
| Reset synchroniser, primed, valid, clock 0 | 5 | 2 (clocks 12 and 0), every edge until reset is released |
| Code | 9 | 1 (clock 12 of a kept frame), behind the previous group's gate |

The frame counter is gone. The SAR register's trial bit times clocks 3 to 12, and the frame sequencer tells clocks 0 to 2 apart with START, sample and the clock 0 flip-flop. The flow builds no clock tree, so the clock pin and each gate drive their flip-flops directly, and the clock buffer's logic stage is 2/1 µm. The supply design bench (`make supply-blocks`, typical, code near a quarter of range) gives 10.23 µA for the blocks that switch, against 17.94 µA before:

| Block | Before (µA) | Now (µA) |
|---|---|---|
| Logic | 12.14 | 6.45 |
| Clock buffer | 3.55 | 1.59 |
| Latch | 1.34 | 1.30 |
| Plate drivers and decoders | 0.67 | 0.66 |
| Bootstrap | 0.12 | 0.12 |
| Top-plate switch buffer | 0.07 | 0.07 |
| Trim array drivers | 0.05 | 0.05 |
| Together | 17.94 | 10.23 |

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

Every row of both configurations in `signoff/` is met, and so is every design row of `design/transitions.toml` (outside CI), so `signoff/pending` is empty. These are recorded but are not rows of CI:

- The trim range is 31 steps each side: 17.9 to 18.2 mV at fast, 18.6 to 18.9 mV at tt and 19.3 to 19.6 mV at slow (trim bench in the CI run above), so it falls short of the specification's 18.6 mV by up to 3.8 % at fast. It covers the untrimmed offsets seen, 0.12 to 4.18 mV. The step itself is held by the trim_step row.
- The extracted coupling of each MSB plate to vx is not the same per unit: p7 has 1.412 fF a unit against 1.389 fF on p8, from the tracks and stubs under the top-plate straps (`signoff extract signoff/gansa.toml cdac` before the track order was changed; with the order as drawn the same extraction sweep puts the bit-7 carry at +0.118 LSB and the bit-8 carry at -0.114 LSB against a 19.85 fF unit). It makes the bit-7 carry 0.12 LSB heavy at typical and more at fast, where the MIM is smaller. The bridge is drawn 0.2 fF above its formula to centre the carries, and the model's DNL is within ±0.364 LSB, but the coupling itself is not equalised (failure log).
- The flow's setup slack at the slow Liberty view, 0.353 ns since the logic's clocks were gated (0.165 ns in the CI run above), comes with 2.5 ns allowed from the clock pin to the plate outputs, inside the plan's 3 ns from clock edge to a plate moving. The set flip-flops of start and sample take 1.4 ns to a rising output at that view. Bit 8 sits behind a clock gate and is stored inverted on a reset flip-flop, which rises 0.5 ns sooner.
- The top-plate switches are 2 µm, a compromise: at 4 µm the slow-corner second harmonic near Nyquist was -70.7 dBc, but the fast corner read the centre of code 128 as 127. That is the bit-7 carry, which the model finds 0.2 LSB heavy at fast with the 2 µm switches from the plate coupling above; the 4 µm switches were not run in the model. At 2 µm it is -63.6 dBc (tracking design bench, extracted array) and every code is right.
- The 2 µm top-plate switches raised the sampler bench's largest plate time constant from 0.105 to 0.137 ns at tt (0.117 and 0.148 ns at slow and fast), with a spread of at most 0.011 ns against the 0.3 ns that design review case R1 allows. The sampler bench feeds no row.
- Magic puts 1.38 to 1.41 fF between the two plates of every MIM unit beside the kit's device. KLayout-PEX's 2.5D engine on the same GDS, with the MIMs left to the kit's model, finds 0.64 to 0.67 fF, so about 0.74 fF a unit (0.83 fF on the bridge) is the device counted a second time by Magic and the rest is wiring. The bridge is sized against Magic's figures on both sides, so the excess largely cancels: the seam is +0.073 LSB on Magic's extraction against +0.032 LSB on KLayout-PEX's at tt (`make cross-extract` at commit 8ea66b3, extracted array). Every bench still simulates Magic's extraction.
- The preamp's gain is 5.6 at fast, below the first-cut target of 6, and its output pole is 0.52 ns at slow and 85 °C against a target of 0.5 ns (headroom bench, schematic). Neither is a locked row.
- The model's comparator noise is the preamp's alone, from `.noise`. The latch's noise and the noise of the reference and the dividers are not in it.
- An input under ground at the highest supply overstresses the input side: at -0.2 V and 1.98 V the sampling PMOS, the vref switches and two bootstrap devices see 2.18 V against the 1.98 V of normal use (overrange bench at fast, failure log). Codes clip and recover at every corner, and the datasheet limits the input to vdd - 1.98 V to 1.6 V. The input side is not redesigned for it.
- A seed is one die in every bench: every deck that switches mismatch on places the blocks in the order of `gansa_analog`, the comparator's first (review case H1). The same-die check holds the trim search's untrimmed offset and the model's threshold within 0.1 LSB and is met at 0.0957 LSB at tt samples 1 and 2, a constant offset between the trim front end's first strobe and the model that leaves 0.0043 LSB of margin (`make same-die`, transition note).
- The model carries the front end's memory of the previous frame as a term of the sampled injection, about 0.01 LSB after a frame at the far end, against ±0.02 LSB at the major carry's first strobe on the transistors at slow and fast since the trim plates' switches were widened (`make memory`). Transitions decided at the last strobe keep more: 256/257 sits 0.11 LSB higher after a frame at code 0 than after one at its own level, at tt and at slow, where the model moves it by 0.008 LSB. The transition rows still hold within 0.2 LSB at every corner (`make transitions`, transition note).
- When START falls, vx still dips by 320 mV at slow for a few ns, because the plates going to ground settle in about 0.3 ns and the MSB plate's PMOS vref switch in about 2 ns. refn recovers from the dip within a few ns since the fix, and vx - refn at the first strobe is within 0.005 mV of its value with the clock halved.
- The sine bench runs at reltol 1e-4, chosen from the review's 1e-3 against 1e-4 run. 1e-4 against 1e-5 has not been run, and neither has the tracking bench's pair.
