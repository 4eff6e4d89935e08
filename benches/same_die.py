#!/usr/bin/env python3
import os
import subprocess
import sys
import time

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
import model  # noqa: E402
import model_blocks as blocks  # noqa: E402
import trim  # noqa: E402

# The trim search reads the offset to an eighth of its resolution for the step, and so
# does this bench.
RESOLUTION = trim.RESOLUTION / 8
BRACKET = trim.LSB


def model_offset(parameters):
    """The model's MSB decision level less Vcom. The MSB trial leaves
    vx - refn = w8 vref - W vin + injection, which decides against the threshold, and the
    trim front end converts one level after frames at about the same level."""
    slope = parameters["injection_per_level"] + parameters["injection_per_previous"]
    level = (parameters["weight_8"] * parameters["vref"] - parameters["comparator_threshold_v"]
             + parameters["injection_v"] - slope * parameters["vcom"]) / (
                 parameters["sampled_weight"] - slope)
    return level - trim.VCOM


def main():
    started = time.monotonic()
    root = os.getcwd()
    try:
        folder, header, netlist = model.signoff_paths()

        # MODEL'S THRESHOLD FROM ITS BLOCK DECKS
        parameters = model.measure_blocks(folder, root)
        modelled = model_offset(parameters)

        # THE TRIM SEARCH'S UNTRIMMED OFFSET ON ITS FRONT END, SAME CORNER AND SEED
        deck = os.path.join(folder, "trim_offset.cir")
        trim.write_deck(deck, "Gansa untrimmed offset on the trim front end",
                        trim.frontend_includes(header, netlist, root))
        with trim.SpiceFrontend(deck, os.path.join(folder, "trim_offset.log")) as frontend:
            measured = trim.measure_offset(frontend, 0, 1, modelled, BRACKET, RESOLUTION)
    except (blocks.BlockError, model.ModelError, trim.TrimError, OSError, ValueError,
            KeyError, subprocess.TimeoutExpired) as error:
        print(f"same-die bench failed: {error!r}", file=sys.stderr)
        return 1

    print(f"trim_offset_lsb = {measured / trim.LSB:.4f}")
    print(f"model_offset_lsb = {modelled / trim.LSB:.4f}")
    print(f"offset_difference_lsb = {abs(measured - modelled) / trim.LSB:.4f}")
    for name in ("comparator_threshold_v", "injection_v", "injection_per_level",
                 "injection_per_previous", "sampled_weight", "weight_8"):
        print(f"{name} = {parameters[name]:.6g}")
    print(f"same-die bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
