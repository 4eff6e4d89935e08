# Second extraction of the capacitor array

Every converter bench simulates the array as Magic extracts it, capacitance only. Magic's SKY130 tech file counts part of each MIM a second time, as wiring between its two plates, and the bridge was sized against that extraction. To see how much of the seam rests on it, we extract the same GDS a second time with KLayout-PEX's 2.5D engine, with the MIMs left to the kit's model (`--blackbox y`), and run the seam bench's deck on both netlists at typical.

`make cross-extract` (in `design/cross_extract.mk`, outside CI) draws the array, runs `signoff extract signoff/cdac.toml cdac` and KLayout-PEX on `build/gds/cdac.gds`, and calls `benches/cross_extract.py`. The script runs the seam bench itself (`signoff sim signoff/gansa.toml seam --corner tt`) and takes its header, with the kit's combined models, and its cell netlists from that run. For the second extraction it puts KLayout-PEX's `cdac` in place of Magic's. That netlist holds the kit's devices as KLayout's LVS found them and every coupling capacitance of the 2.5D engine. The plate nets carry no labels, so each is named after the gate of its ground switch. The engine's substrate node is joined to vss, where the taps tie it. The seam deck (`benches/seam.cir`) then runs on each netlist at its own tolerance of 1e-5 and at a tenth of it. The script checks that its Magic deck gives the seam bench's own figure, and it fails if the two extractions hold different MIM devices or if the tenth moves a seam error by a tenth of its margin or more. Scratch output goes to `build/cross_extract/`, and KLayout-PEX gets a Python 3.12 venv of its own in `build/kpex_venv/`.

## Results

Extracted layout at tt, 25 December 2026, `make cross-extract` at commit 8ea66b3 (45 s with the venv in place). The first run, on the working tree of commit 7ba2c86, gave the same figures to the last digit shown. The seam deck holds the extracted array. The blocks around it (bootstrap, plate decoders, top-plate switch, dividers, trim array, bias, preamp and latch) are on the schematic, and the vx wire outside the array keeps its estimated 40 fF. Capacitances are the extractions' wiring between the named nets, beside the MIM devices. The KLayout-PEX figures to vss include its substrate, 3.88 fF from y and 5.43 fF from vx.

| Capacitance (fF) | Magic | KLayout-PEX |
|---|---|---|
| y to p3 (8 units) | 11.028 | 5.122 |
| y to p2 (4 units) | 5.500 | 2.548 |
| y to p1 (2 units) | 2.793 | 1.318 |
| y to p0 (1 unit) | 1.392 | 0.653 |
| y to vss | 10.475 | 10.210 |
| y to track | 0.059 | 0.058 |
| vx to p8 (16 units) | 22.251 | 10.448 |
| vx to p7 (8 units) | 11.280 | 5.381 |
| vx to p6 (4 units) | 5.547 | 2.591 |
| vx to p5 (2 units) | 2.792 | 1.316 |
| vx to p4 (1 unit) | 1.393 | 0.654 |
| vx to px (1 unit) | 1.403 | 0.665 |
| vx to vss | 12.598 | 16.798 |
| Cxy (y to vx) | 1.241 | 0.414 |
| Cpy (y to all but vx) | 31.247 | 19.909 |
| vx to all but y | 57.264 | 37.855 |
| Cb, kit model, 3 x 3.37 µm | 22.176 | 22.176 |
| Cb + Cxy | 23.417 | 22.590 |
| (16 Cu + Cpy) / 15, Cu = 19.845 fF | 23.251 | 22.495 |

| Seam error (LSB) | Magic | KLayout-PEX |
|---|---|---|
| reltol 1e-5 | +0.0730 | +0.0322 |
| reltol 1e-6 | +0.0730 | +0.0320 |

Magic gives 1.38 to 1.41 fF a unit between the plate nets and KLayout-PEX 0.64 to 0.67 fF. The difference is about 0.74 fF a unit on the y side and on the vx side alike, and 0.83 fF on the bridge. The seam errors differ by 0.041 LSB, within the 0.1 LSB that would call for a failure entry. The difference follows from the sizing formula. Magic's excess raises Cb + Cxy by 0.83 fF and the formula's target by 0.76 fF (its Cpy/15), so the bridge stands 0.166 fF above its target on Magic's extraction and 0.095 fF above it on KLayout-PEX's. At about 0.6 LSB per fF of bridge, that is the 0.04 LSB seen. Both seam errors are far inside the bridge_seam row's ±0.25 LSB, and a reltol of 1e-6 moved them by at most 0.00015 LSB.

Not run: other corners, mismatch samples and a field solver (FasterCap is not installed). The 2.5D engine's nominal tables were used as KLayout-PEX ships them for sky130A.

## Runs

The whole target took 44 s with the venv in place and 75 s when it was made first, of which KLayout-PEX took about 29 s. The four seam runs take a few seconds each, two at a time.

KLayout-PEX warns of three things that do not bear on these figures. KLayout 0.30.13 or newer is recommended for speed and for resistance extraction, which is not used here. The schematic has no dummy units, so the LVS netlist holds 48 MIMs more (874.11 against 442.11 µm²) and the schematic's device names are not taken. It writes the bridge as W 3.37, L 3, which gives the same capacitance in the kit's model.

## Tools

| Tool | Version |
|---|---|
| KLayout-PEX (PyPI klayout-pex) | 0.11.1, on Python 3.12.1 |
| KLayout, the executable that runs its LVS | 0.30.8 |
| KLayout Python module in its venv | 0.30.14 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| PDK | sky130A, combined models (`libs.tech/combined`) |
