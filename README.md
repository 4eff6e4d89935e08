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

Figures from the whole `signoff run signoff/gansa.toml` in CI on a clean clone of commit 7e8190e, 25 December 2026, all on the schematic with estimated wire loads (the array is not drawn yet). Its verdict is SIGNOFF OPEN: every row that fails is in `signoff/pending`.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| convert_typical | at most 1.5 LSB | 0 LSB | tt | met |
| convert_corners | at most 1.5 LSB | 0 LSB | tt, slow (45 % duty), fast | met |
| comparator_decision | at most 4 ns | 2.48 ns | slow, 85 °C | met |
| msb_settling | at most 1.17 mV | 0.67 mV | slow, -40 °C | met on the schematic; the row asks for the extracted array |
| supply_current | at most 300 µA | 110 µA | tt | met |
| reference_current | reported | 31.5 µA | tt | reported |
| bias_startup | at most 10 µs | 0.30 µs | slow, -40 °C | met |
| residual_offset | at most 1.5 LSB | 0.47 LSB | slow, sample 3 of 6 | met at tt, slow and fast |
| bridge_floor (project row) | at least -100 mV | -73.6 mV | tt, -40 °C | met |
| sndr, dnl, inl, model_agreement | | not measured | | pending: the model is not built |
| logic_bench, logic_reset, logic timing and routing | | not measured | | pending: logic bench and flow not built |

Timing (R9): a typical frame of the whole converter (500 ns, transistors with the logic in d_cosim) takes about 18 s of one core: the convert bench's 6.5 µs ran in 233 s at tt (`signoff sim signoff/gansa.toml convert --corner tt`). The spec check of that `signoff run` took 935 s and the whole CI run (`.ci/run`, empty HOME) 941 s on 8 cores, under the 30 minutes that the plan allows.

## Sign-off

The project needs the sign-off command `signoff`, installed on the build machine. It runs every bench of `signoff/gansa.toml` at the specification's corners and holds each figure to the specification's limits, which are the locked copy in `signoff/gansa.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason, and CI prints that list.

## Use

Two commands do all the set-up on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | Builds the logic and the array's layout and converts ten DC inputs at typical on the transistors, printing each frame's ideal code and the converter's code (about 4 minutes of one core) |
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

- The real-number model and its rows, the model against transistors, the logic's self-checking bench and its OpenROAD flow are not built yet.
- The capacitor array is not drawn yet, so msb_settling and the bridge are judged on the schematic with estimated wire loads.
- Planted faults, the datasheet and the crossing runs are not done yet.
- The preamp's gain is 5.6 at fast, below the first-cut target of 6, and its output pole is 0.52 ns at slow and 85 °C against a target of 0.5 ns (`signoff sim` headroom at each corner, schematic, 24 December 2026). Neither is a locked row.
- The trim bench takes about 6 minutes a sample on one core (`signoff sim` trim at tt), over the plan's budget; its 18 runs fit in CI because signoff runs them side by side.
