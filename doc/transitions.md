# Transition levels against the model

The transition bench finds the input level of four code transitions on the whole converter on transistors, finds the same four on the real-number model with the parameters of the same corner and sample, and prints both with their difference. The agreement bench compares codes at code centres, half an LSB from any transition, so a difference under 0.5 LSB passes it unseen (case F2 of the design review, third round). The bench is `benches/transitions.py`, a command bench of `design/transitions.toml`, and `make transitions` runs it.

Levels are in LSB of 1.2 V / 512 (2.344 mV), so the ideal level of transition T/T+1 is T+1 LSB. The four transitions are 15/16 (the bridge's seam), 31/32 (the next carry), 255/256 (the major carry) and 383/384 (a carry in the MSB section).

## Method

- Model: the model bench's block runs at the corner and sample give the parameter file, and both noise terms are set to zero. Each level is found by bisection from 8 LSB either side of the ideal level down to 0.005 LSB, which takes 12 runs of the model.
- Transistors: the `gansa` top with the logic in d_cosim and the extracted array, written by the agreement bench's deck writer from its fragment. Each bisection step is one transient that converts the four trial levels, one frame each, in the order above. The first valid frame takes its input during reset, so it repeats the first trial level and its code is not used.
- The transistor search starts 0.8 LSB either side of the model's level, so five steps leave a bracket of 0.05 LSB, and the level printed is its middle. If the search closes on an end that no trial has converted, that end is converted, and the bracket moves past it when the code there is on the wrong side. This cost six more steps at typical, sample 1.
- The model converts its own trial levels in the same order of frames. Its only memory of the previous frame is the tracking lag, which a held input does not excite, and its refn is Vcom, so the order changes nothing on the model. On the transistors the previous frame does move a transition (see below).
- Timed first from decks that held one and five frames at one level (reltol 1e-4, run outside signoff), a frame at typical costs about 16 s of one core, and reset with the first valid frame about 58 s. With the trial levels a transient of five frames took 160 to 215 s at typical and at slow. A run at typical takes about 16 minutes of one core: 70 s of block runs, a second of model runs and five transients.

## Mismatch in a design configuration

signoff runs no fewer than two mismatch samples of a row: `samples = 1` in a row and `--samples 1` on the command line are both refused, and `--samples` acts only on rows that have samples. `design/transitions.toml` therefore holds two rows on `transitions.largest_difference_lsb`, at most 0.2 LSB: transitions_typical at tt with `samples = 2` and transitions_slow at slow with none. Without `--corner`, `signoff sim` runs each row at its own corners, which gives tt samples 1 and 2 and slow. A sample's header switches the kit's mismatch on (`MC_MM_SWITCH=1`) with `.option seed=` the sample's number. The rows gate nothing in CI, because the configuration is outside `signoff/`.

## Accuracy

The deck sets `.param reltol = 1e-4` after the agreement fragment's own 1e-3. The check ran at tt without mismatch on commit 7ba2c86 with the working tree's accuracy sections (committed since as 2f99b86, the same circuit), through `signoff sim design/transitions.toml transitions --corner tt --samples 0 --at reltol=1e-3,1e-4` and, with a finer bracket, `--at reltol=1e-4,1e-5 --at transition_resolution=0.0125`. Levels are on the transistors, in LSB.

| reltol | Bracket (LSB) | 15/16 | 31/32 | 255/256 | 383/384 | Bench (s) |
|---|---|---|---|---|---|---|
| 1e-3 | 0.05 | 16.090 | 32.017 | 255.986 | 384.068 | 793 |
| 1e-4 | 0.05 | 16.040 | 32.067 | 255.986 | 384.068 | 966 |
| 1e-4 | 0.0125 | 16.059 | 32.061 | 255.967 | 384.061 | 1384 |
| 1e-5 | 0.0125 | 16.059 | 32.061 | 255.967 | 384.061 | 1816 |

At 1e-3, 15/16 and 31/32 moved by a whole bracket against 1e-4, so 1e-3 was not kept. At 1e-4 and 1e-5 every decision of the search was the same. The largest difference of this run is 0.094 LSB (255/256), a margin of 0.106 LSB against the 0.2 LSB row, so a tenth of it is 0.011 LSB. Each transition's own margin at 15/16 and 31/32 has a tenth above the 0.0125 LSB bracket. For 255/256 and 383/384 we converted four more levels 0.0025 LSB apart inside the final bracket, each after the same previous frame as in the bench, at both tolerances (a scratch deck from the bench's own functions, with signoff's header, netlist and `.spiceinit`). Every code was the same again, so those levels moved by less than 0.0025 LSB. We keep 1e-4.

## Results

From `make -f Makefile -f design/transitions.mk transitions` (that is, `signoff sim design/transitions.toml transitions -j 2 --out build/transitions/run`) on commit d03ab27 with the bench's files not yet committed, 25 December 2026. The array `cdac` is Magic's extraction (capacitance only), every other cell its schematic. signoff's table marks the rows "on the schematic" even so. The typical row without mismatch is the 1e-4 run of the accuracy check at the finer bracket. Every level is transistors, model or their difference (transistors less model), in LSB.

| Run | | 15/16 | 31/32 | 255/256 | 383/384 | Largest | Bench (s) |
|---|---|---|---|---|---|---|---|
| tt, no mismatch | transistors | 16.059 | 32.061 | 255.967 | 384.061 | | 1384 |
| | model | 16.115 | 32.092 | 256.061 | 384.143 | | |
| | difference | -0.056 | -0.031 | -0.094 | -0.081 | 0.094 | |
| tt, sample 1 | transistors | 17.069 | 33.103 | 257.107 | 385.147 | | 2134 |
| | model | 15.994 | 31.928 | 255.982 | 384.072 | | |
| | difference | +1.075 | +1.175 | +1.125 | +1.075 | 1.175 | |
| tt, sample 2 | transistors | 16.590 | 32.617 | 256.493 | 384.643 | | 949 |
| | model | 17.115 | 33.092 | 257.068 | 385.068 | | |
| | difference | -0.525 | -0.475 | -0.575 | -0.425 | 0.575 | |
| slow, no mismatch | transistors | 15.936 | 31.881 | 255.645 | 383.607 | | 1087 |
| | model | 16.061 | 32.006 | 255.920 | 383.932 | | |
| | difference | -0.125 | -0.125 | -0.275 | -0.325 | 0.325 | |

The make target took 35.6 minutes of wall time and 68.8 minutes of CPU on two cores. It fails, because both rows are missed. Without mismatch at typical the model holds every level within 0.1 LSB. With mismatch the four differences of a sample move together, by +1.1 LSB at sample 1 and -0.5 LSB at sample 2, and their spread (largest less smallest) is 0.10 and 0.15 LSB. At slow the spread is 0.20 LSB.

## Differences over 0.2 LSB

We traced each by moving parameters in the run's own model file (`noise_free.params`) and converting the levels again. At both corners the parameter is `comparator_threshold_v`. A rise of 0.1 mV moves every level by -0.051 LSB at typical and slow alike, and no other parameter moves all four by the same amount. vcom moves nothing.

**Mismatch samples.** Moving comparator_threshold_v by -2.17 mV at sample 1 and by +0.98 mV at sample 2 leaves every difference within 0.08 LSB. The model's sample is a different draw of the kit's mismatch from the converter's. ngspice draws the mismatch of each device as it expands the netlist, in order, so the same seed gives a device other numbers in another deck. The threshold search of the model's comparator deck at tt sample 1, rerun alone, gives +0.200 mV as run, -1.235 mV with one idle nfet (every terminal at ground) placed ahead of the comparator, and -1.792 mV with the bias and preamp instances swapped. The plate weights come from a deck of their own in the same way, so the 0.08 LSB left once the threshold is moved holds the difference of the weights' draws too (0.035 LSB is left without mismatch).

**Slow.** Moving comparator_threshold_v by +0.245 mV (from -0.151 to +0.094 mV) closes 15/16 and 31/32 to 0.001 LSB and leaves 255/256 at -0.151 and 383/384 at -0.199 LSB. The model's threshold is the comparator block's threshold less the mean charge injection of five flat frames of its front-end run (0.126 mV). At slow those five frames give 0.24, 0.24, 0.06, -0.07 and 0.16 mV, a spread of 0.31 mV against 0.07 mV at typical, because the injection follows both the input level and the previous frame. The transitions need an injection about 0.25 mV below the mean.

What is left at 255/256 and 383/384 comes from the previous frame and from the plate weights. We converted the slow corner's levels again with each trial preceded by a frame at about its own level, as in the DNL ramp (scratch decks from the bench's functions, reltol 1e-4, with signoff's header, netlist and `.spiceinit` of the slow run).

| Transition | Model | Transistors, frame at its own level ahead | Difference | Bench order |
|---|---|---|---|---|
| 127/128 | 128.087 | 127.86 to 127.88 | -0.21 to -0.23 | not run |
| 255/256 | 255.921 | 255.72 to 255.77 | -0.15 to -0.20 | -0.275 |
| 383/384 | 383.931 | 383.65 to 383.70 | -0.23 to -0.28 | -0.325 |
| 447/448 | 447.872 | above 447.70 | above -0.17 | not run |

In the bench's order 255/256 follows a frame at 32 LSB and 383/384 one at 256 LSB. The kick of that far previous sample lowers them by about 0.10 and 0.07 LSB. The model has no such kick, so no parameter of its file takes this part out. At 447/448 the same level converted after a frame at 128 LSB read 448, and after a frame at its own level read 447. The rest, up to 0.13 LSB beyond the common offset, differs from one transition to the next, and we have not traced it further. It is of the size of the asymmetry of the model bench's code-pair steps at slow: 128 to 127 and back differ by 0.21 mV and 256 to 255 and back by 0.36 mV, against 0.08 and 0.14 mV at typical.

## Open points

- With mismatch the bench compares two different draws, so its raw difference is not a check of the model. Either the model's comparator threshold at a sample must come from the converter's own draw, or the bench's figure for the DNL rows must be the spread of the differences, which leaves the common offset out as the DNL does.
- The model carries no kick of the previous sample. For a figure that speaks for the DNL ramp, every trial would need a frame at its own level ahead of it: four frames more a transient, about 45 % more time.
- The fast corner was not run.
