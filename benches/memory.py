#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import agreement
import model
import model_blocks as blocks

# FRAMES
# The major carry's level, converted after a frame at each of codes 256, 0 and 511, and
# once more 1 LSB higher after a frame at its own level, which gives the first strobe's
# slope against the input. The first valid frame takes its input during reset.
CARRY = 256.0  # LSB
LEVELS = [CARRY, 256.5, CARRY, 0.5, CARRY, 511.5, CARRY, CARRY + 1]
AFTER = {256: 2, 0: 4, 511: 6}  # previous code: index of the carry frame after it
ABOVE = 7
START_FALLS_AHEAD = 2  # the frame of levels[k] is the (k + 2)-th fall of START

A = "xdut.xanalog."
PROBES = [A + name for name in ("vx", "refn", "outp", "outn", "clk_latch")] + ["xdut.start"]

# DIAGNOSTIC COPIES
# Each holds one suspect path still with ideal parts, which the product never has. They
# feed no row. A 1 uF capacitor holds a tap at its operating point for the whole run.
HOLD = "Chold_{name} {node} 0 1u\n"
DIAGNOSTICS = {
    "vcom": "Vcom from an ideal source.\n" f"Vhold_vcom {A}vcom 0 {{vref/2}}\n",
    "refn": ("refn from an ideal source, and Vcom from the same, because refn is sampled "
             "from Vcom.\n" f"Vhold_vcom {A}vcom 0 {{vref/2}}\n" f"Vhold_refn {A}refn 0 {{vref/2}}\n"),
    "taps": ("Trim taps held at their operating point by ideal capacitors.\n" + HOLD.format(name="t1", node=A + "t1")
             + HOLD.format(name="t2", node=A + "t2")),
    "bootstrap": (
        "Bootstrap capacitor reset to vdd in every hold phase by ideal switches.\n"
        f"Ehold_control hold_control 0 vdd xdut.start 1\n"
        f"Shold_top vdd {A}xboot.top hold_control 0 hold_switch\n"
        f"Shold_bottom {A}xboot.bottom 0 hold_control 0 hold_switch\n"
        ".model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12\n"),
    "y": ("y held at ground while tracking by an ideal switch.\n"
          f"Shold_y {A}y 0 xdut.sample 0 hold_switch\n"
          ".model hold_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12\n"),
}
RATES = {"": 26e6, "half_clock_": 13e6}
JOBS = int(os.environ.get("GANSA_BENCH_JOBS") or 4)  # ngspice runs side by side, one thread each

# Chosen by the transition bench's convergence check, whose decks these are.
RELTOL = 1e-4
ACCURACY = (f"\n* MEMORY BENCH ACCURACY\n.param reltol = {RELTOL:g}\n"
            ".options reltol={reltol}\n")


def first_strobe_measures():
    """At the first strobe of each carry frame: vx, refn and the preamp's outputs just
    before the latch clock falls, and vx and refn 1 ns before START falls (held)."""
    lines = []
    for index in sorted(set(AFTER.values()) | {ABOVE}):
        fall = index + START_FALLS_AHEAD
        lines += [
            f"meas tran start_{index} when v(xdut.start)=$&half fall={fall}",
            f"let held_at = start_{index} - 1n",
            f"meas tran strobe_{index} when v({A}clk_latch)=$&half fall=1 td=$&start_{index}",
            f"let read_at = strobe_{index} - 50p",
        ]
        for node in ("vx", "refn", "outp", "outn"):
            lines.append(f"meas tran {node}_{index} find v({A}{node}) at=$&read_at")
        for node in ("vx", "refn"):
            lines.append(f"meas tran {node}_held_{index} find v({A}{node}) at=$&held_at")
        for name in ("vx", "refn", "outp", "outn", "vx_held", "refn_held"):
            lines.append(f"echo \"{name}_{index} = ${name}_{index}\"".replace("$", "$&"))
    return lines


def figures(values, prefix):
    """Transition shifts after frames at 0 and 511 against a frame at 256, in LSB, from the
    preamp's output and from vx - refn at the first strobe."""
    result = {}
    for code, index in AFTER.items():
        name = f"transistor_code_{index + 1}"
        result[f"{prefix}code_after_{code}"] = int(round(values[name]))
    near = AFTER[256]

    def reading(kind, index):
        if kind == "output":
            return values[f"outp_{index}"] - values[f"outn_{index}"]
        return values[f"vx_{index}"] - values[f"refn_{index}"]

    for kind in ("output", "vx_refn"):
        # A higher reading at a fixed input moves the transition up, and 1 LSB more input
        # lowers the reading by the slope.
        slope = reading(kind, near) - reading(kind, ABOVE)
        if slope <= 0:
            raise blocks.BlockError(f"{prefix}{kind}: first-strobe slope {slope} is not positive")
        for code in (0, 511):
            shift = (reading(kind, AFTER[code]) - reading(kind, near)) / slope
            result[f"{prefix}{kind}_shift_after_{code}_lsb"] = shift
    result[f"{prefix}vx_refn_first_strobe_mv"] = 1e3 * reading("vx_refn", near)
    return result


def unsettled(full, half):
    """How far vx and refn are at the first strobe from where they are at the half clock's,
    each against its own held value, for the carry frame after 256."""
    near = AFTER[256]
    result = {}
    for node in ("vx", "refn"):
        moved_full = full[f"{node}_{near}"] - full[f"{node}_held_{near}"]
        moved_half = half[f"{node}_{near}"] - half[f"{node}_held_{near}"]
        result[f"{node}_unsettled_mv"] = 1e3 * (moved_full - moved_half)
    return result


def main():
    started = time.monotonic()
    root = os.getcwd()
    try:
        folder, header, netlist = model.signoff_paths()
        includes = agreement.converter_includes(root, folder, header, netlist)
        text = agreement.converter_fragment(root, ACCURACY)
        levels = [level * blocks.LSB for level in LEVELS]
        measures = first_strobe_measures()

        decks = {prefix: (rate, text) for prefix, rate in RATES.items()}
        for name, section in DIAGNOSTICS.items():
            lines = section.splitlines()
            diagnostic = (f"\n* DIAGNOSTIC COPY, FEEDS NO ROW: {lines[0]}\n"
                          + "\n".join(lines[1:]) + "\n")
            decks[f"{name}_held_"] = (RATES[""], text + diagnostic)

        def simulate(item):
            prefix, (rate, deck_text) = item
            label = prefix.rstrip("_") or "converter"
            deck = os.path.join(folder, f"memory_{label}.cir")
            agreement.converter_deck(deck, includes, deck_text, levels, rate, PROBES, measures)
            begun = time.monotonic()
            values = blocks.run(deck, os.path.join(folder, f"memory_{label}.log"), 3600)
            print(f"{label} took {time.monotonic() - begun:.1f} s", file=sys.stderr)
            return prefix, values

        with ThreadPoolExecutor(JOBS) as pool:
            runs = dict(pool.map(simulate, decks.items()))
        result = {}
        for prefix, values in runs.items():
            result.update(figures(values, prefix))
        result.update(unsettled(runs[""], runs["half_clock_"]))
    except (blocks.BlockError, model.ModelError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"memory bench failed: {error!r}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"reltol = {float(os.environ.get('SIGNOFF_RELTOL') or RELTOL):g}")
    print(f"memory bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
