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
                 └──────────► SAR logic (register, frame counter, output register,
 rst_n ─────────────────────► reset synchroniser) ──► code[8:0], valid
```

## Results

Figures from the whole `signoff run` of `signoff/cdac.toml` and `signoff/gansa.toml` in CI (`.ci/run`, empty HOME) on a clean clone of commit c2cf2b1, 25 December 2026. The capacitor array (units, bridge, plate switches, samplers and y switch) is simulated from its extracted layout, capacitance only, in every bench. Every other block is on the schematic with junction areas, and the vx wire outside the array keeps an estimated 40 fF. The array's configuration ends SIGNOFF PASS (DRC clean, LVS match, its row met, its planted fault caught); the converter's ends SIGNOFF OPEN, because every row that fails is in `signoff/pending`.

| Row | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| convert_typical | at most 1.5 LSB | 0 LSB | tt | extracted array | met |
| convert_corners | at most 1.5 LSB | 0 LSB | tt, slow (45 % duty), fast | extracted array | met |
| comparator_decision | at most 4 ns | 2.48 ns | slow, 85 °C | schematic | met |
| msb_settling | at most 1.17 mV | 0.62 mV | tt, 85 °C | extracted array | met (also in `signoff/cdac.toml`) |
| supply_current | at most 300 µA | 110 µA | tt | extracted array | met |
| reference_current | reported | 32.0 µA | tt | extracted array | reported |
| bias_startup | at most 10 µs | 0.30 µs | slow, -40 °C | schematic | met |
| residual_offset | at most 1.5 LSB | 0.56 LSB | slow, sample 4 of 6 | extracted array | met at tt, slow and fast |
| bridge_floor (project) | at least -100 mV | -54.9 mV | slow, -40 °C | extracted array | met |
| bridge_seam (project) | -0.25 to 0.25 LSB | -0.107 LSB | fast | extracted array | met |
| trim_step (project) | 0.54 to 0.66 mV | 0.569 to 0.638 mV | fast and slow | extracted array | met at every corner and sample |
| bit_window (project) | at most 1.17 mV | 0.19 mV | slow, -40 °C | extracted array | met |
| comparator_low_supply (project) | at most 4 ns | 1.80 ns | fast at 1.62 V, 85 °C | schematic | met |
| msb_settling_low_supply (project) | at most 1.17 mV | 0.64 mV | fast at 1.62 V, 85 °C | extracted array | met |
| bias_startup_low_supply (project) | at most 10 µs | 0.23 µs | fast at 1.62 V, -40 °C | schematic | met |
| sndr, dnl, inl, model_agreement | | not measured | | | pending: the model is not built |
| logic_bench, logic_reset, logic timing and routing | | not measured | | | pending: logic bench and flow not built |

The whole CI run took 1054 s on 8 cores, under the 30 minutes that the plan allows, and the converter's spec check 1011 s of it. The table gives each bench's time in it, read by `tools/bench_times.py` from the run folders' file times.

| Bench | Runs | Longest run (s) | Core time (min) |
|---|---|---|---|
| dac_settling (array alone) | 6 | 32 | 2.5 |
| comparator | 8 | 4 | 0.4 |
| convert | 3 | 252 | 12.1 |
| dac_settling | 8 | 31 | 3.3 |
| seam | 3 | 4 | 0.2 |
| startup | 8 | 3 | 0.4 |
| supply | 1 | 546 | 9.1 |
| trim | 18 | 265 | 72.0 |
| window | 2 | 345 | 11.4 |
| all | | | 111.3 |

The array's DRC, LVS, extraction and planted fault took under 15 s together. A typical frame of the whole converter (500 ns, transistors with the logic in d_cosim) takes about 20 s of one core (convert's 6.5 µs took 252 s at worst in that run), and the trim bench is the largest share of CI.

## Layout

![Capacitor array, 105.7 x 57.6 um](doc/cdac_layout.png)

The drawn core is `cdac`, placed by `layout/cdac.tcl` from the kit's MIM and MOS generators. The MSB section (32 units with vx on top) and the LSB section (16 units with y on top) are each common-centroid in a full ring of dummies, with the bridge between them. vx and y run on metal 4 over their own sections. y stays wholly inside the cell, and vx leaves it on the left, away from y. The LSB plate wires come down under their own section only. The switches sit in rows along the bottom edge with their wells and taps. The bridge was resized from the extraction: Cpy = 31.3 fF and Cxy = 1.23 fF give Cb = 22.0 fF (3 x 3.34 um) by Cb + Cxy = (16 Cu + Cpy) / 15, against one 19.85 fF unit sized for the estimated 10 fF and 2 fF.

## Sign-off

The project needs the sign-off command `signoff`, installed on the build machine. `signoff/cdac.toml` holds the drawn array to zero DRC errors, an LVS match and its settling row on the extraction, and checks that its planted layout fault is caught. `signoff/gansa.toml` runs every bench of the converter at the specification's corners, with the array simulated from its extraction, and holds each figure to the specification's limits. The limits are the locked copies in `signoff/cdac.limits.toml` and `signoff/gansa.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and CI prints that list.

## Use

Two commands do all the set-up on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | Builds the logic and the array's layout and converts ten DC inputs at typical on the transistors, printing each frame's ideal code and the converter's code (about 5 minutes of one core) |
| `make layout` | Draws the capacitor array from `layout/cdac.tcl` in Magic, into `build/gds/cdac.gds` |
| `make test` | Python tests, logic tests, planted trim bugs, the layout, then the whole `signoff run` of the array and of the converter |
| `make crossings` | Runs each block's shortest bench and the converter at the crossings of the ranges, outside CI (about 25 minutes on two cores); the figures are in `doc/crossings.md` |
| `make distortion` | Runs the design bench of the slow-corner distortion at slow and tt, outside CI |
| `make layout-png` | Redraws `doc/cdac_layout.png` from the GDS with KLayout's Python module (`PYTHON_EXE`) |

The tools are ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, Magic, Python 3 and the sky130A PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages that the build uses and calls `make test`.

## Views

| View | Path | Comment |
|---|---|---|
| Schematic netlists | `cells/*.spice` | one block a file; `cdac` is the drawn array, `dac` joins it to the plate decoders and carries the estimated vx wire load outside it |
| Layout | `layout/cdac.tcl` | Magic script of the capacitor array from the kit's generators; GDS and extraction stay in `build/`; DRC, LVS and extraction by `signoff/cdac.toml` |
| Logic | `rtl/*.sv` | synthesisable; runs in ngspice through d_cosim |
| Gate netlist | `build/logic/gansa_logic_gates.spice` | built by `make logic` with Yosys onto sky130_fd_sc_hd, simulated on transistors in the supply and window benches |
| Benches | `benches/*.sp`, `tools/trim_bench.py`, `tools/seam_bench.py` | plain ngspice decks and two command benches; every converter bench simulates the extracted array |
| Design benches | `design/*.toml` | crossings and distortion, run outside CI |
| Trim procedure | `tools/trim.py` | production offset trim |
| Model, datasheet | none yet | listed in `signoff/pending` |

## Open items

Everything not met or not built is in `signoff/pending`, with its reason. In short:

- The real-number model and its rows, the model against transistors, the logic's self-checking bench and its OpenROAD flow, the planted faults in circuits and logic, and the datasheet are not built yet.
- The top-plate switches are 2 µm, a compromise: at 4 µm the slow-corner second harmonic near Nyquist was -70.7 dBc, but the fast corner read the centre of code 128 as 127 for a cause not traced yet. At 2 µm it is -63.6 dBc (tracking design bench, extracted array) and every code is right (failure log).
- The 2 µm top-plate switches of the distortion fix raised the sampler bench's largest plate time constant from 0.105 to 0.137 ns at tt (0.117 and 0.148 ns at slow and fast), with a spread of at most 0.011 ns against the 0.3 ns that design review case R1 allows (`signoff sim signoff/gansa.toml sampler --corner slow,tt,fast`, extracted array). The sampler bench feeds no row.
- The trim range is 31 steps each side: 17.6 to 18.5 mV at fast, 18.6 to 19.1 mV at tt and 19.4 to 19.8 mV at slow (trim bench in the CI run above), so at fast it falls short of the specification's 18.6 mV by up to 5 %. It covers the untrimmed offsets seen, -1.7 to 6.8 mV. The step itself is held by the trim_step row.
- Magic puts about 1.39 fF between the two plates of every MIM unit beside the kit's MIM device, which the device model may already hold. It is the same on every unit and on the bridge, so the ratios hold, and the bridge is sized against it as extracted.
- The preamp's gain is 5.6 at fast, below the first-cut target of 6, and its output pole is 0.52 ns at slow and 85 °C against a target of 0.5 ns (headroom bench at each corner, schematic). Neither is a locked row.
- The trim bench takes about 6 minutes a sample on one core, over the plan's budget; its 18 runs fit in CI because signoff runs them side by side.
