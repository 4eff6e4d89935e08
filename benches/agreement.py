#!/usr/bin/env python3
import os
import sys
import time

import model
import model_blocks as blocks

# Code centres: zero, either side of Vcom, either side of the bridge's seam and of the
# next carry, and full scale.
CODES = [0, 255, 256, 15, 16, 31, 32, 511]
WARMUP = 1  # the first valid frame takes its input during reset
EDGE = 0.3e-9
RATE = 26e6


def level(code):
    return (code + 0.5) * blocks.LSB


def converter_deck(path, includes, fragment, levels, rate=RATE, probes=(), measures=()):
    """The converter on transistors, vin held at each level for one frame.

    Reset is released a quarter period after a rising edge, and each level changes a
    quarter period into clock 7 of the frame before its own, so every time scales with
    the clock. probes are nodes saved beside the codes, and measures are control lines
    placed after the codes are printed."""
    period = 1 / rate
    frame = 13 * period
    first = (20.75 + 22) * period
    points = [(0.0, levels[0])]
    for index, value in enumerate(levels[1:], start=1):
        change = first + (index - 1) * frame
        points += [(change, levels[index - 1]), (change + EDGE, value)]
    stop = first + (len(levels) - 1) * frame + 1.2 * frame
    pwl = " ".join(f"{time:.6e} {value:.9g}" for time, value in points)
    bits = " ".join(f"code{bit}" for bit in range(8, -1, -1))
    if rate != RATE:
        fragment = fragment.replace(".param period = {1/26e6}", f".param period = {{1/{rate:g}}}")

    with open(path, "w") as deck:
        deck.write("* Gansa agreement: DC inputs through the converter on transistors\n")
        for include in includes:
            deck.write(f".include {include}\n")
        deck.write(fragment)
        deck.write(f"\nVin vin_source 0 pwl({pwl})\n")
        deck.write(blocks.tolerance_override())
        deck.write(".ic v(xdut.xanalog.y)=0.9\n")
        deck.write(".control\nset num_threads=1\n")
        deck.write(f"save vdd valid {bits} {' '.join(probes)}\n".replace(" \n", "\n"))
        deck.write(f"tran 0.1n {stop:.6e}\n")
        deck.write("let half = v(vdd)[0]/2\n")
        for frame_number in range(1, len(levels) + 1):
            deck.write(f"meas tran valid_at when v(valid)=$&half rise={frame_number}\n")
            deck.write("let at = valid_at + 19n\n")
            for bit in range(8, -1, -1):
                deck.write(f"meas tran bit{bit} find v(code{bit}) at=$&at\n")
            weighted = " + ".join(f"{1 << bit}*(bit{bit} gt half)" for bit in range(8, -1, -1))
            deck.write(f"let code = {weighted}\n")
            deck.write(f"echo \"transistor_code_{frame_number} = $&code\"\n")
        deck.writelines(f"{line}\n" for line in measures)
        deck.write(".endc\n.end\n")


def logic_cell(root, folder):
    """The d_cosim cell with the project's root in place of $ROOT, as signoff writes it."""
    with open(os.path.join(root, "cells", "gansa_logic.spice")) as source:
        text = source.read().replace("$ROOT", root)
    path = os.path.join(folder, "gansa_logic.spice")
    with open(path, "w") as copy:
        copy.write(text)
    return path


def converter_includes(root, folder, header, netlist):
    """signoff's header and leaf cells, the levels above them and the logic's d_cosim cell."""
    includes = [header, netlist] + [os.path.join(root, "cells", name) for name in
                                    ("gansa.spice", "gansa_analog.spice", "dac.spice")]
    return includes + [logic_cell(root, folder)]


def converter_fragment(root, accuracy=""):
    with open(os.path.join(root, "benches", "agreement.cir")) as fragment:
        return fragment.read() + accuracy


def main():
    started = time.monotonic()
    root = os.getcwd()
    try:
        folder, header, netlist = model.signoff_paths()
        levels = [level(code) for code in [CODES[0]] * WARMUP + CODES]

        # TRANSISTORS
        includes = converter_includes(root, folder, header, netlist)
        text = converter_fragment(root)
        deck = os.path.join(folder, "agreement.cir")
        converter_deck(deck, includes, text, levels)
        values = blocks.run(deck, os.path.join(folder, "agreement.log"), 1500)
        transistor = []
        for frame in range(1, len(levels) + 1):
            name = f"transistor_code_{frame}"
            if name not in values:
                raise blocks.BlockError(f"ngspice printed no {name}")
            transistor.append(int(round(values[name])))
        transistor = transistor[WARMUP:]

        # MODEL WITH THIS CORNER'S PARAMETERS
        parameters = model.measure_blocks(folder, root)
        params = model.write_parameters(folder, parameters)
        modelled = model.convert_levels(folder, root, params, [level(code) for code in CODES])
    except (blocks.BlockError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"agreement bench failed: {error!r}", file=sys.stderr)
        return 1

    # FIGURES
    differences = [abs(a - b) for a, b in zip(transistor, modelled)]
    for code, a, b in zip(CODES, transistor, modelled):
        print(f"input code {code}: transistors {a}, model {b}", file=sys.stderr)
    print(f"code_difference_lsb = {max(differences)}")
    print(f"transistor_code_error_lsb = {max(abs(a - c) for a, c in zip(transistor, CODES))}")
    print(f"model_code_error_lsb = {max(abs(b - c) for b, c in zip(modelled, CODES))}")
    print(f"agreement bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
