# Simulation accuracy

ngspice's default reltol of 1e-3 was written for circuits whose figures are a few per cent, and a SAR converter is read in fractions of a millivolt. We therefore give every bench whose figure is in millivolts or fractions of an LSB its own tolerance, set in its deck as `.param reltol` (the model's block decks use `block_reltol`, because the agreement bench runs them beside its own converter deck), and choose it by a convergence check: the bench runs at its tolerance and at a tenth of it at the corner where its margin is least, and the tolerance stands when the tenth moves every row by less than a tenth of its margin to the nearest limit.

`make accuracy` (in `design/accuracy.mk`, outside CI) runs each pair through `signoff sim ... --at reltol=X,X/10`, which puts the override after the deck's own value. The command benches append the same override to the decks that they write (`tolerance_override` in `benches/model_blocks.py`). `tools/accuracy_table.py` reads both runs' rows and writes the table below, with each row's limit taken from `signoff/gansa.toml` and the files that it includes.

## Tolerances

| Bench | Deck that sets it | Tolerance | Integration | Corner of the check |
|---|---|---|---|---|
| dac_settling | `benches/dac_settling.cir` | 1e-4 | trapezoidal | tt, -40 and 85 °C, 1.8 and 1.62 V |
| window | `benches/window.sp` | 1e-3 | trapezoidal | slow, -40 and 85 °C |
| convert | `benches/convert.sp` | 1e-3 | trapezoidal | fast |
| overrange | `benches/overrange.sp` | 1e-3 | trapezoidal | fast |
| agreement | `benches/agreement.cir` | 1e-3 | trapezoidal | fast |
| seam | `benches/seam.cir` | 1e-5 | trapezoidal | slow |
| trim | `benches/trim_frontend.cir` | 3e-5 | Gear | fast, samples 1 and 2 |
| model blocks | `benches/model_frontend.cir`, `benches/model_comparator.cir` | 1e-4 | trapezoidal | fast, without mismatch and samples 1 and 2 |

The window, converter and agreement benches already met the criterion at the default 1e-3. Their figures are read where the circuit has settled or at code centres, so a numerical error of a few tens of microvolts moves nothing that they print. The settling bench met it at 1e-3 too while it read the MSB step against the value 36 ns after it. It now holds each step for 4 µs and prints the drift over the hold's last microsecond, and at 1e-3 that drift moved by 0.15 of its margin at typical, 1.62 V and -40 °C (0.0568 against 0.0462 mV at 1e-4), so the deck runs at 1e-4. Its maximum step is 1 ns. A copy of its fast runs at 1.62 V with 0.25 ns moved the errors by at most 0.002 mV. Left without a maximum step, ngspice holds the step to the print step (0.05 or 0.1 ns). The window deck now gives 0.5 ns, which made it four times faster at slow (about 500 against 110 s) and moved its residue by 0.02 mV, and its pair below was run with it. The code benches keep the print step: at 0.5 ns, CI read three codes 1 LSB off at tt, although the pair at fast agreed (failure log, "Codes misread at tt with a 0.5 ns maximum step"). The check divides reltol alone, so it says nothing of a maximum step. The supply bench kept the print step, because its current moved by 2 % with it (110.0 against 112.1 µA at tt, `signoff sim signoff/gansa.toml supply --corner tt`), and its energy rows are still to come. The sine through the whole converter is another matter: a near-Nyquist record at fast moved 37 of 192 codes between 1e-3 and 1e-4 (design review, case F5), because its samples fall anywhere in a code. Its deck (`benches/sine.sp`, a design bench) now runs at 1e-4, and 1e-4 against 1e-5 has not been run.

The trim bench did not meet the criterion at first, and two changes were needed (failure log, "Trim step not converged at reltol 3e-5"). Its step row has the least margin of any row, 0.03 to 0.05 mV at fast, so the step must be known to a few microvolts. The offsets behind it are now read to 0.00625 LSB, and the front end integrates with Gear steps, which at 3e-5 give what trapezoidal steps give only at 3e-6. The model's block decks ran at 1e-5 before, and 1e-4 moved none of their rows, so they now run at 1e-4, a fifth faster.

Both benches were later made cheaper, and their pairs were run again. The trim bench now reads the first frame of a new transient, reads no decision twice, and centres each bracket after the untrimmed offset on the threshold that one frame's comparator input (vx - refn before the strobe) predicts, so that a sample reads about 40 frames in place of 67. The model's front-end deck idles at its maximum step for most of each 13-clock frame, and a maximum step of 1 ns in place of 0.5 ns took it from about 34 to 24 s at tt. The comparator deck keeps the 10 ps print step as its maximum step, because its threshold is sensitive to it at fast: 20 ps moved it by four bisection steps (39 µV) at sample 2, and 50 ps moved the thresholds of both fast samples by 29 and 39 µV, and in that pair the DNL of sample 1 moved by three hits of the histogram, which failed the criterion. Its runs now stop 0.5 ns after the decision is read in place of at 70 ns, which printed the same figures.

## Results

The runs were made on 25 and 26 December 2026 with the capacitor array extracted and every other block on its schematic. seam ran in `make accuracy` on the working tree of commit 7ba2c86 with the tolerances in the decks (build/accuracy, 46 minutes on two cores), and dac_settling by the same command's pair on the working tree committed as 3ccac84, with its 4 µs hold and the preamp's 8 pF on vbp. The other benches were rerun by the same command after later changes: trim and the model blocks on 26 December 2026 at commits 4a8d6d1 and 1c41eb4 with the changes above, the window at commit 3a7de78 with its maximum step of 0.5 ns, and convert, overrange and agreement on the print step again at the commit after it. The table is `tools/accuracy_table.py` over those eight run folders. Change is the figure at the tenth less the figure at the tolerance, and margin is the distance of the figure at the tenth from the nearest limit.

| Bench | Row | Where | reltol | Figure | At a tenth | Change | Margin | Change / margin | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| dac_settling | bridge_floor | tt temp=-40 | 0.0001 | -61.242 mV | -61.188 | +0.0536 | 38.8 | 0.001 | converged |
| dac_settling | bridge_floor | tt temp=85 | 0.0001 | -58.66 mV | -58.584 | +0.0756 | 41.4 | 0.002 | converged |
| dac_settling | msb_settling | tt temp=-40 | 0.0001 | 0.2606 mV | 0.256 | -0.0046 | 0.914 | 0.005 | converged |
| dac_settling | msb_settling | tt temp=85 | 0.0001 | 0.6282 mV | 0.6309 | +0.0027 | 0.539 | 0.005 | converged |
| dac_settling | msb_settling_low_supply | tt temp=-40 vdd=1.62 | 0.0001 | 0.5544 mV | 0.5543 | -0.0001 | 0.616 | 0.000 | converged |
| dac_settling | msb_settling_low_supply | tt temp=85 vdd=1.62 | 0.0001 | 0.6255 mV | 0.6266 | +0.0011 | 0.543 | 0.002 | converged |
| dac_settling | settled_reference | tt temp=-40 | 0.0001 | 0.0309 mV | 0.0317 | +0.0008 | 0.0853 | 0.009 | converged |
| dac_settling | settled_reference | tt temp=85 | 0.0001 | 0.0038 mV | 0.0037 | -0.0001 | 0.113 | 0.001 | converged |
| dac_settling | settled_reference_low_supply | tt temp=-40 vdd=1.62 | 0.0001 | 0.0462 mV | 0.0448 | -0.0014 | 0.0722 | 0.019 | converged |
| dac_settling | settled_reference_low_supply | tt temp=85 vdd=1.62 | 0.0001 | 0.0102 mV | 0.0101 | -0.0001 | 0.107 | 0.001 | converged |
| window | bit_window | slow temp=-40 | 0.001 | 0.16329 mV | 0.20973 | +0.0464 | 0.96 | 0.048 | converged |
| window | bit_window | slow temp=85 | 0.001 | 0.028552 mV | 0.079295 | +0.0507 | 1.09 | 0.047 | converged |
| convert | convert_corners | fast | 0.001 | 0 LSB | 0 | +0 | 1.5 | 0.000 | converged |
| convert | convert_typical | fast | 0.001 | 0 LSB | 0 | +0 | 1.5 | 0.000 | converged |
| overrange | overrange_clipping | fast | 0.001 | 0 LSB | 0 | +0 | 1.5 | 0.000 | converged |
| overrange | overrange_recovery | fast | 0.001 | 0 LSB | 0 | +0 | 1.5 | 0.000 | converged |
| agreement | model_agreement | fast | 0.001 | 0 LSB | 0 | +0 | 1 | 0.000 | converged |
| seam | bridge_seam | slow | 1e-05 | 0.10812 LSB | 0.10807 | -5e-05 | 0.142 | 0.000 | converged |
| trim | residual_offset | fast sample 1 | 3e-05 | 0.1699 LSB | 0.1738 | +0.0039 | 1.33 | 0.003 | converged |
| trim | residual_offset | fast sample 2 | 3e-05 | 0.2077 LSB | 0.2078 | +0.0001 | 1.29 | 0.000 | converged |
| trim | trim_step | fast sample 1 | 3e-05 | 0.5845 mV | 0.5845 | +0 | 0.0445 | 0.000 | converged |
| trim | trim_step | fast sample 2 | 3e-05 | 0.5839 mV | 0.5839 | +0 | 0.0439 | 0.000 | converged |
| model | dnl_high | fast sample 1 | 0.0001 | 0.1365 LSB | 0.1516 | +0.0151 | 0.348 | 0.043 | converged |
| model | dnl_high | fast sample 2 | 0.0001 | 0.1822 LSB | 0.1822 | +0 | 0.318 | 0.000 | converged |
| model | dnl_low | fast sample 1 | 0.0001 | -0.1817 LSB | -0.1817 | +0 | 0.318 | 0.000 | converged |
| model | dnl_low | fast sample 2 | 0.0001 | -0.1816 LSB | -0.1664 | +0.0152 | 0.334 | 0.046 | converged |
| model | inl_high | fast sample 1 | 0.0001 | 0.2107 LSB | 0.2107 | +0 | 0.789 | 0.000 | converged |
| model | inl_high | fast sample 2 | 0.0001 | 0.2508 LSB | 0.244 | -0.0068 | 0.756 | 0.009 | converged |
| model | inl_ideal | fast sample 1 | 0.0001 | -0.3485 LSB | -0.3485 | +0 | nan |  | no limit |
| model | inl_ideal | fast sample 2 | 0.0001 | 2.1061 LSB | 2.1061 | +0 | nan |  | no limit |
| model | inl_low | fast sample 1 | 0.0001 | -0.2039 LSB | -0.2039 | +0 | 0.796 | 0.000 | converged |
| model | inl_low | fast sample 2 | 0.0001 | -0.1875 LSB | -0.1824 | +0.0051 | 0.818 | 0.006 | converged |
| model | seam_dnl | fast | 0.0001 | 0.1519 LSB | 0.1519 | +0 | 0.348 | 0.000 | converged |
| model | sndr | fast sample 1 | 0.0001 | 53.696 dB | 53.709 | +0.0133 | 3.81 | 0.003 | converged |
| model | sndr | fast sample 2 | 0.0001 | 53.753 dB | 53.733 | -0.0198 | 3.83 | 0.005 | converged |
| model | sndr_typical | fast sample 1 | 0.0001 | 53.696 dB | 53.709 | +0.0133 | 1.71 | 0.008 | converged |
| model | sndr_typical | fast sample 2 | 0.0001 | 53.753 dB | 53.733 | -0.0198 | 1.73 | 0.011 | converged |

Every row met the criterion. The largest change against its margin is the bit window's residue, 0.05 mV on a margin of about 1 mV (0.05 of it). The model's DNL and INL are read from histograms at 66 hits a code, so a change under 1/66 LSB shows as none, and one hit moves a row by 0.015 LSB.

Earlier pairs of the same check, before the changes above: trim with Gear steps and every bracket bisected blind (commit 19cf739) gave the same verdict (step changes of 0 and 0.0006 mV), as it did before its front end was continued from trial to trial; the model's block decks with a 0.5 ns maximum step (commit 0cf892e) moved none of their rows but the SNDR; trim with trapezoidal steps at 3e-5 and 3e-6 moved the step by 0.0069 mV (coarse offsets) and by 0.0035 and 0.0146 mV (fine offsets), against tenths of margin of 0.0043 and 0.0046 mV; the model's block decks at 1e-5 and 1e-6 moved nothing but the SNDR, by 0.0015 dB.

## Not checked

- The design benches tracking (`make distortion`) and sine (`make distortion-sine`) were not run in pairs; the sine's tolerance is set from the review's run as above.
- The transition bench chose its own tolerance by the same check (transition note), and the cross-extraction bench runs the seam deck at 1e-5 and 1e-6 every time (cross-extraction note).
- The comparator, start-up, headroom, sampler and supply benches print nanoseconds, microseconds and microamperes with margins of tens of per cent, and run at the default.
