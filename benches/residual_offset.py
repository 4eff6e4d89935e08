#!/usr/bin/env python3
import os
import sys
import time

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
import trim  # noqa: E402
from model_blocks import tolerance_override  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.8
EXTREMES = [  # name, vdd, temperature
    ("low_cold", 1.62, -40),
    ("low_hot", 1.62, 85),
    ("high_cold", 1.98, -40),
    ("high_hot", 1.98, 85),
]
VOTES = 1  # devices are silent in a transient
# The step row's margin at fast is about 0.04 mV, and offsets read to the procedure's
# 0.05 LSB give the step only to 0.007 mV, so the two offsets behind it are read finer.
STEP_RESOLUTION = trim.RESOLUTION / 8


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise trim.TrimError(f"{name} is not set")
    return value


def prepare(folder, name, header, netlist, root, temp, vdd):
    """Header copy and deck of one condition, with the seed and so the mismatch unchanged."""
    condition = os.path.join(folder, f"header_{name}.spice")
    deck = os.path.join(folder, f"trim_{name}.cir")
    trim.condition_header(header, condition, temp, vdd)
    includes = trim.frontend_includes(condition, netlist, root)
    override = tolerance_override()
    if override:
        includes.append(os.path.join(folder, "tolerance.spice"))
        with open(includes[-1], "w") as handle:
            handle.write(override)
    trim.write_deck(deck, f"Gansa trim front end, {name}, {vdd:g} V, {temp:g} C", includes)
    return deck


def extremes(folder, header, netlist, root):
    for name, vdd, temp in EXTREMES:
        deck = prepare(folder, name, header, netlist, root, temp, vdd)
        with trim.SpiceFrontend(deck, os.path.join(folder, f"trim_{name}.log")) as frontend:
            yield name, frontend


def main():
    started = time.monotonic()
    root = os.getcwd()
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        os.makedirs(folder, exist_ok=True)

        # SEARCH AT 27 C AND 1.8 V
        deck = prepare(folder, "trim", header, netlist, root, TRIM_TEMP, TRIM_VDD)
        with trim.SpiceFrontend(deck, os.path.join(folder, "trim_trim.log")) as frontend:
            result = trim.run_trim(frontend, VOTES, STEP_RESOLUTION)

        # SAME DIE AT THE FOUR EXTREMES
        trim.check_offsets(result, extremes(folder, header, netlist, root), VOTES)
    except trim.TrimError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "residual_offset_lsb": abs(result.residual) / trim.LSB,
        "untrimmed_offset_lsb": result.untrimmed / trim.LSB,
        "untrimmed_offset_mv": result.untrimmed * 1e3,
        "trim_code": result.code,
        "step_mv": result.step * 1e3,
        "trimmed_offset_lsb": result.trimmed / trim.LSB,
    }
    for name, offset in result.checks.items():
        figures[f"residual_{name}_lsb"] = offset / trim.LSB
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"trim bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
