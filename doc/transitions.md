# Transition levels against the model

The transition bench finds the input level of six code transitions on the whole converter on transistors, finds the same six on the real-number model with the parameters of the same corner and sample, and prints both with their difference. The agreement bench compares codes at code centres, half an LSB from any transition, so a difference under 0.5 LSB passes it unseen (case F2 of the design review). The bench is `benches/transitions.py`, a command bench of `design/transitions.toml`, and `make transitions` runs it. The same configuration holds the memory bench (`make memory`) and the same-die bench (`make same-die`) below.

Levels are in LSB of 1.2 V / 512 (2.344 mV), so the ideal level of transition T/T+1 is T+1 LSB. The six transitions are 15/16 (the bridge's seam), 31/32 (the next carry), 254/255, 255/256 and 256/257 (the major carry and its neighbours, which give the DNL of codes 255 and 256) and 383/384 (a carry in the MSB section). 255/256 is decided at the first strobe, 383/384 at the second, 31/32 and 15/16 at the fourth and fifth, 254/255 and 256/257 at the last.

## Method

- Each transition is converted twice: after a frame at its own level (the centre of the code below it, as in a ramp) and after a frame at the far end of the range (code 0 for 255/256 and above, code 511 below). The row takes the largest difference of the twelve.
- Model: the model bench's block runs at the corner and sample give the parameter file, with both noise terms at zero. Each level is found by bisection from 8 LSB either side of the ideal level down to 0.005 LSB, 12 runs of the model, each converting every pair of frames in the same order as the transistors.
- Transistors: the `gansa` top with the logic in d_cosim and the extracted array, written by the agreement bench's deck writer. The search starts 0.4 LSB either side of the model's level, so four steps leave a bracket of 0.05 LSB, and the level printed is its middle. If the search closes on an end that no trial has converted, that end is converted, and the bracket moves past it when the code there is on the wrong side. A step converts each open search's previous frame and trial, shared among four transients side by side, each of which repeats its first level in the first valid frame.
- The DNL of codes 255 and 256 comes from the three levels after frames at their own level, on the transistors and on the model. Each level is known to ±0.025 LSB, so the transistors' DNL to ±0.05 LSB.
- A transient of seven frames takes about 190 s of one core at typical with eight running on eight cores. A run of the bench took about 16 minutes of wall time: a minute of block runs, seconds of model runs and four steps of four transients.

## One die a seed

ngspice draws each device's mismatch as it expands a deck, in order, so one seed is another die in a deck whose devices come in another order (case H1 of the design review). Every deck that switches mismatch on now places the analog blocks first and in the order of `gansa_analog`, which lists the comparator's blocks first: clock buffer, bias, preamp, latch, bootstrap, array, top-plate switch, Vcom divider, taps, trim array. The converter decks follow from `gansa_analog` itself, the trim front end and the model's front end place all ten blocks in that order, and the model's comparator deck places the first four and nothing else. With the comparator first, that deck needs no idle copies of the array: an earlier order with the comparator last, and the array, samplers and dividers placed idle ahead of it, made the comparator deck take 205 s in place of about 30 s.

The same-die bench (`benches/same_die.py`, row same_die, at most 0.1 LSB, tt with two samples) checks it. It runs the model's block decks and the trim search's untrimmed-offset bisection, on the trim front end to 0.00625 LSB, at the same corner and seed, and prints the model's MSB decision level less Vcom beside the trim search's offset, both referred to the input. Before the reordering the two were different dies: the transition bench's four differences moved together by +1.1 LSB at tt sample 1 and -0.5 LSB at sample 2 (run at commit d03ab27).

| Run | Sample | Trim offset (LSB) | Model offset (LSB) | Difference (LSB) |
|---|---|---|---|---|
| 1: earlier order, idle blocks ahead of the comparator | 1 | 1.201 | 1.098 | 0.104 |
| | 2 | 0.612 | 0.578 | 0.033 |
| 2: comparator first, weights read on vx | 1 | 0.118 | 0.105 | 0.014 |
| | 2 | 1.623 | 1.507 | 0.115 |
| | none | 0.084 | 0.071 | 0.014 |
| 3: weights read on vx - refn | 1 | 0.120 | 0.020 | 0.0996 |
| | 2 | 1.622 | 1.527 | 0.096 |
| | none | 0.084 | -0.011 | 0.096 |
| 4: first frame of the transient read, 1 ns steps in the model's front end | 1 | 0.117 | 0.021 | 0.0957 |
| | 2 | 1.621 | 1.526 | 0.0957 |
| | none | 0.085 | -0.011 | 0.0957 |
| 5: the preamp and bias of the energy work | 1 | -2.802 | -2.815 | 0.0137 |
| | 2 | 2.063 | 2.041 | 0.0215 |

Run 1 is `make same-die` on a working tree that was not committed, run 2 on the tree of commit 2bc9bce and run 3 at commit 124972b (tt, extracted array); the rows without mismatch are `signoff sim design/transitions.toml same_die --corner tt --samples 0` on the tree of run 2 and on the tree that this note describes. Run 2 missed the row at sample 2. Its differences grew with the offset itself, 7 % of it, because the model's plate weights were read on vx while the comparator decides on vx - refn, and refn follows vx by 6.6 % through the preamp's input pair (a 10 fC charge step raised vx by 13.4 mV and refn by 0.9 mV in the model's front end). Read on vx - refn, every weight is 6.6 % lower and the differences are 0.0996, 0.096 and 0.096 LSB, so what is left is a constant 0.097 LSB between the trim front end's first strobe and the model. The row was met with 0.0004 LSB of margin, which a change of the front end or of the trim deck can take away. Run 4 is the same pair of commands at commit 1c41eb4, where the trim front end reads the first frame of a new transient and the model's front-end deck takes steps of up to 1 ns. The difference is 0.0957 LSB in all three rows, so the margin is now 0.0043 LSB. Run 5 is `make same-die` at commit 1fb9c98, after the energy work cut the preamp and the bias. Their devices changed in number, so the seeds draw other dies, and the constant between the two has gone with the old preamp: the differences are 0.0137 and 0.0215 LSB.

## The front end's memory

The memory bench (`benches/memory.py`, no row) converts the major carry's level, 256.0 LSB, after frames at codes 256, 0 and 511, and once more at 257.0 LSB, which gives the first strobe's slope against the input. It reads the preamp's differential output and vx - refn just before the first strobe, and prints the shift of the transition after codes 0 and 511 against the frame at 256, in LSB. It runs the converter at 26 and at 13 MHz, and five diagnostic copies of the deck, each marked in the deck as a diagnostic copy that feeds no row, that hold one suspect path still with ideal parts: Vcom from an ideal source, refn and Vcom from an ideal source, the taps held at their operating point by 1 µF, the bootstrap capacitor reset to vdd in every hold phase by ideal switches, and y held at ground while tracking by an ideal switch. From the two clock rates it also prints how far vx and refn still are at the first strobe from where they are at the half clock's, each against its own value before START fell.

Shifts after a frame at code 0 and at code 511, preamp output, in LSB (`make memory` at commit 05f265b before the fix and at commit 4b17f14 after it, extracted array):

| Deck | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|
| Converter, 26 MHz | -0.094, +0.089 | +0.023, -0.023 | +0.011, -0.010 | +0.017, -0.015 |
| Converter, 13 MHz | -0.051, +0.054 | +0.013, -0.010 | -0.004, +0.006 | -0.002, +0.004 |
| Vcom from an ideal source | -0.001, +0.002 | -0.001, +0.002 | -0.001, +0.002 | -0.001, +0.002 |
| refn and Vcom from an ideal source | +0.000, +0.001 | +0.000, +0.001 | -0.000, +0.001 | -0.001, -0.001 |
| Taps held still | -0.111, +0.112 | +0.009, -0.007 | +0.003, -0.002 | +0.009, -0.008 |
| Bootstrap capacitor reset in hold | -0.094, +0.089 | +0.023, -0.023 | +0.010, -0.010 | +0.016, -0.016 |
| y held at ground while tracking | -0.094, +0.089 | +0.023, -0.023 | +0.011, -0.010 | +0.017, -0.015 |

At the first strobe, against the 13 MHz run, vx was -0.082 mV and refn +0.078 mV away at slow before the fix, -0.091 and -0.094 mV after it, and about -0.02 mV each at fast before and after. vx - refn at the first strobe was -0.406 mV at 26 MHz and -0.251 mV at 13 MHz at slow before the fix, and -0.170 and -0.175 mV after it.

The path is Vcom: held still, it takes the memory away at both corners, and so does refn held with it. The bootstrap, y and the taps are not on it. Before the fix, the path ran through the trim array's plates, which sit behind minimum transmission gates (22 kΩ at slow with the taps near mid-rail). While tracking, refn follows Vcom back from the previous frame's kick, and the plates lag it, so what they still owe at the sampling instant follows the previous frame. When START falls, the plates going to ground lead the MSB plate's PMOS switch, which settles with about 2 ns at slow, so vx dips by 320 mV for a few ns and the preamp's common source pulls refn down by 21 mV. refn pushes the plates off their taps, and they return over tens of ns, which is the refn still settling at the first strobe that the half clock recovered. A probe of the trim front end at slow found the plates of bits 4 and 3 still moving by 1.3 and 1.2 mV between 10 and 17 ns after START fell, while vx and the preamp's common source had settled.

This was a circuit fault, and the fix is in the circuit: the tap switches are sized with their plates, 0.21 µm a unit (failure log). The dip remains, but refn recovers from it within a few ns, and vx - refn at the first strobe is now within 0.005 mV of its half-clock value. What is left, ±0.02 LSB at the first strobe at both corners, goes away only with Vcom from an ideal source: the sampled injection of the top-plate switches follows the Vcom kick, which is physics of the sampler. The model carries it: the injection that it adds to refn at each sampling instant is fitted, at each corner and sample, to the sampled level and the previous frame's level from five flat frames of the model's front-end deck, in place of the mean of those frames that it used before. The previous frame's term is about -2e-5 V a volt (-1.4e-5 to -2.7e-5 in six of the seven runs of the transition bench below, +2.3e-5 at slow sample 1, where the fit is loose), 12 µV at vx after a frame at the far end, about 0.01 LSB. The sampled level's term is fitted beside it, but it cannot be told apart from the sampled weight, which is fitted from the same frames and carries most of it.

The transitions decided at later strobes keep more memory than the first strobe, and the model does not carry it: on the transistors, 256/257 sits 0.108 LSB higher after a frame at code 0 than after one at its own level at tt, and 0.107 LSB at slow, where the model moves it by 0.008 LSB. Each of those differences is of two levels known to ±0.025 LSB. The memory bench reads the first strobe only, and no diagnostic copy was run at the last strobe.

## Results

From `make transitions` (`signoff sim design/transitions.toml transitions -j 2 --out build/transitions/run`) at commit 124972b, 26 December 2026. The array `cdac` is Magic's extraction (capacitance only), every other cell its schematic; signoff's table marks the rows "on the schematic" even so. Differences are transistors less model, in LSB; the transistors' levels are known to ±0.025 LSB, so every difference is a multiple of 0.05 LSB offset by 0.025. Every run took four steps of four transients and 14 to 16 minutes, and the whole target 57 minutes of wall time on eight cores.

| Run | After | 15/16 | 31/32 | 254/255 | 255/256 | 256/257 | 383/384 | Largest |
|---|---|---|---|---|---|---|---|---|
| tt, no mismatch | own level | -0.025 | -0.025 | -0.025 | +0.025 | +0.025 | +0.125 | 0.125 |
|  | far level | -0.025 | -0.075 | -0.075 | +0.025 | +0.125 | +0.125 |  |
| slow, no mismatch | own level | -0.025 | -0.125 | -0.025 | +0.025 | +0.025 | +0.125 | 0.175 |
|  | far level | -0.075 | -0.175 | -0.075 | +0.025 | +0.125 | +0.175 |  |
| fast, no mismatch | own level | +0.075 | +0.025 | -0.025 | +0.025 | +0.025 | +0.025 | 0.075 |
|  | far level | +0.025 | +0.025 | -0.025 | +0.075 | +0.075 | +0.075 |  |
| tt, sample 1 | own level | +0.025 | -0.025 | +0.025 | +0.025 | +0.025 | +0.125 | 0.125 |
|  | far level | -0.025 | -0.025 | -0.025 | +0.075 | +0.125 | +0.125 |  |
| tt, sample 2 | own level | +0.025 | -0.025 | -0.025 | +0.025 | +0.025 | +0.125 | 0.125 |
|  | far level | -0.025 | -0.025 | -0.075 | +0.075 | +0.125 | +0.125 |  |
| slow, sample 1 | own level | -0.025 | -0.125 | -0.025 | +0.025 | +0.025 | +0.125 | 0.175 |
|  | far level | -0.075 | -0.175 | -0.075 | +0.025 | +0.125 | +0.175 |  |
| slow, sample 2 | own level | -0.025 | -0.075 | -0.075 | -0.025 | +0.025 | +0.125 | 0.175 |
|  | far level | -0.075 | -0.125 | -0.125 | +0.025 | +0.125 | +0.175 |  |

Every row is met: transitions_tt 0.125 LSB, transitions_slow 0.175, transitions_fast 0.075, transitions_typical 0.125 at both samples, against 0.2 LSB. With one die a seed, the differences with mismatch are those without it: the common offset of +1.1 and -0.5 LSB at tt samples 1 and 2 before (run at commit d03ab27) is gone. At slow, where the four transitions sat 0.125 to 0.325 LSB under the model before the fix, the largest difference is 0.175 LSB, at 31/32 and 383/384 after a far frame, of opposite signs. 255/256, decided at the first strobe, is within 0.075 LSB everywhere.

DNL of codes 255 and 256 from the levels after frames at their own level (row transistor_dnl_slow, within ±0.5 LSB at slow with two samples, met at -0.227 LSB):

| Run | Transistors, code 255 | Model, code 255 | Transistors, code 256 | Model, code 256 |
|---|---|---|---|---|
| tt, no mismatch | -0.145 | -0.195 | +0.000 | +0.000 |
| slow, no mismatch | -0.169 | -0.219 | -0.000 | +0.000 |
| fast, no mismatch | -0.106 | -0.156 | +0.000 | +0.000 |
| tt, sample 1 | -0.258 | -0.258 | +0.004 | +0.004 |
| tt, sample 2 | -0.188 | -0.238 | +0.008 | +0.008 |
| slow, sample 1 | -0.227 | -0.277 | +0.008 | +0.008 |
| slow, sample 2 | -0.208 | -0.258 | +0.054 | +0.004 |

The transistors' DNL of code 255 at slow is -0.169, -0.227 and -0.208 LSB without mismatch and at samples 1 and 2, against -0.30 LSB without mismatch in the review's staircase before the fix. On the dies that the bench runs it is 0.27 LSB or more from the limit, so the major carry was not moved. The review's worst of nine dies at slow was within about 0.05 LSB of the limit before the fix; those dies were not run again. The model reads code 255 one step of the transistors' bracket (0.05 LSB) lower than the transistors in six runs of seven and the same in the seventh, so its DNL rows err to the safe side at this carry.

After the energy work (preamp at 25 µA with its pair halved, bias at 2.5 µA, Vcom string at 5.7 µA with 16 pF, the tap string at 0.94 µA, and p8's stubs under the vx bar that centre the major carry), the slow rows were run again: `signoff sim design/transitions.toml transitions --corner slow -j 1` at commit 1fb9c98 (extracted array).

| Run | Largest difference (LSB) | Transistors, code 255 | Model, code 255 | Transistors, code 256 | Model, code 256 |
|---|---|---|---|---|---|
| slow, no mismatch | 0.175 | -0.201 | -0.051 | +0.108 | +0.008 |
| slow, sample 1 | 0.125 | -0.330 | -0.180 | +0.104 | +0.004 |
| slow, sample 2 | 0.175 | -0.198 | -0.098 | +0.054 | +0.004 |

transitions_slow holds at 0.175 LSB and transistor_dnl_slow at -0.330 LSB. The stubs moved the model's carry by about +0.17 LSB, as the weights predicted, but the transistors' 255/256 transition now sits 0.05 to 0.1 LSB under the model's, so code 255 is 0.10 to 0.15 LSB narrower and code 256 up to 0.1 LSB wider on the transistors than in the model. Before the energy work the model read code 255 0.05 LSB low. The slower Vcom string, whose fitted previous-frame term of the injection grew from about -2e-5 to -6e-5 V a volt, and the new preamp are the changes on that path. The difference is inside the transition rows, and it was not traced further. The model's DNL rows read this carry 0.10 to 0.15 LSB better than the transistors do, so the transistor row is the one that holds it.

## Mismatch in a design configuration

signoff runs no fewer than two mismatch samples of a row: `samples = 1` in a row and `--samples 1` on the command line are both refused, and `--samples` acts only on rows that have samples. Without `--corner`, `signoff sim` runs each row at its own corners, which gives tt, slow and fast without mismatch, tt samples 1 and 2 and slow samples 1 and 2. A sample's header switches the kit's mismatch on (`MC_MM_SWITCH=1`) with `.option seed=` the sample's number. The rows gate nothing in CI, because the configuration is outside `signoff/`.

## Accuracy

The deck sets `.param reltol = 1e-4` after the agreement fragment's own 1e-3. The check ran at tt without mismatch on commit 7ba2c86 with the working tree's accuracy sections (committed since as 2f99b86, the same circuit), through `signoff sim design/transitions.toml transitions --corner tt --samples 0 --at reltol=1e-3,1e-4` and, with a finer bracket, `--at reltol=1e-4,1e-5 --at transition_resolution=0.0125`. Levels are on the transistors, in LSB.

| reltol | Bracket (LSB) | 15/16 | 31/32 | 255/256 | 383/384 | Bench (s) |
|---|---|---|---|---|---|---|
| 1e-3 | 0.05 | 16.090 | 32.017 | 255.986 | 384.068 | 793 |
| 1e-4 | 0.05 | 16.040 | 32.067 | 255.986 | 384.068 | 966 |
| 1e-4 | 0.0125 | 16.059 | 32.061 | 255.967 | 384.061 | 1384 |
| 1e-5 | 0.0125 | 16.059 | 32.061 | 255.967 | 384.061 | 1816 |

At 1e-3, 15/16 and 31/32 moved by a whole bracket against 1e-4, so 1e-3 was not kept. At 1e-4 and 1e-5 every decision of the search was the same. The largest difference of this run is 0.094 LSB (255/256), a margin of 0.106 LSB against the 0.2 LSB row, so a tenth of it is 0.011 LSB. Each transition's own margin at 15/16 and 31/32 has a tenth above the 0.0125 LSB bracket. For 255/256 and 383/384 we converted four more levels 0.0025 LSB apart inside the final bracket, each after the same previous frame as in the bench, at both tolerances (a scratch deck from the bench's own functions, with signoff's header, netlist and `.spiceinit`). Every code was the same again, so those levels moved by less than 0.0025 LSB. We keep 1e-4.

That check ran on the four-transition bench, before the memory fix and the six transitions. The six-transition bench keeps 1e-4 and its 0.05 LSB bracket, and the check has not been rerun on it.
