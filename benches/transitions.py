#!/usr/bin/env python3
import os
import subprocess
import sys
import time

import agreement
import model
import model_blocks as blocks

TRANSITIONS = [15, 31, 255, 383]  # the code below each transition
RESOLUTION = 0.05          # LSB, widest bracket left on the transistors
MODEL_RESOLUTION = 0.005   # LSB, on the model
BRACKET = 0.8              # LSB either side of the model's level, on the transistors
MODEL_BRACKET = 8.0        # LSB either side of the ideal level, on the model
RUNS = 16                  # transistor transients at most
MODEL_RUNS = 24

# Chosen by a convergence check at tt. A reltol given by --at follows it in the deck.
RELTOL = 1e-4
ACCURACY = (f"\n* TRANSITION BENCH ACCURACY\n.param reltol = {RELTOL:g}\n"
            ".options reltol={reltol}\n")


class Search:
    """Bisection of one transition's input level, in LSB.

    An end of the first bracket is only assumed; if the search closes on an end that no
    conversion has seen, that end is converted, and the bracket moves on past it when the
    code there is on the wrong side.
    """

    def __init__(self, code, centre, half_width):
        self.code = code
        self.width = 2 * half_width
        self.low, self.high = centre - half_width, centre + half_width
        self.low_seen = self.high_seen = False

    @property
    def level(self):
        return (self.low + self.high) / 2

    def trial(self, resolution):
        if self.high - self.low > resolution * (1 + 1e-9):
            return self.level
        if not self.low_seen:
            return self.low
        if not self.high_seen:
            return self.high
        return None

    def record(self, level, code):
        if code > self.code:
            if level <= self.low:
                self.low, self.low_seen = level - self.width, False
            self.high, self.high_seen = level, True
        else:
            if level >= self.high:
                self.high, self.high_seen = level + self.width, False
            self.low, self.low_seen = level, True


def bisect(convert, searches, resolution, runs):
    """Every transition's trial converted in one run a step, in a fixed order of frames."""
    for run in range(runs + 1):
        trials = [search.trial(resolution) for search in searches]
        if all(trial is None for trial in trials):
            return run
        if run == runs:
            break
        levels = [search.level if trial is None else trial
                  for search, trial in zip(searches, trials)]
        codes = convert(run, levels)
        for search, trial, code in zip(searches, trials, codes):
            if trial is not None:
                search.record(trial, code)
    raise blocks.BlockError(f"the search took more than {runs} conversion runs")


def frames(levels):
    """The first valid frame takes its input during reset, so it repeats the first level."""
    return [levels[0] * blocks.LSB] + [level * blocks.LSB for level in levels]


def main():
    started = time.monotonic()
    root = os.getcwd()
    try:
        # A convergence check needs a finer bracket than the figure does.
        resolution = float(os.environ.get("SIGNOFF_TRANSITION_RESOLUTION") or RESOLUTION)
        folder = model.environment("SIGNOFF_DIR")
        os.makedirs(folder, exist_ok=True)
        header = os.path.abspath(model.environment("SIGNOFF_HEADER"))
        netlist = os.path.abspath(model.environment("SIGNOFF_NETLIST"))

        # MODEL WITH THIS CORNER'S PARAMETERS, NO NOISE
        parameters = model.measure_blocks(folder, root)
        params = model.write_parameters(folder, parameters, noise=False,
                                        name="noise_free.params")
        print(f"model blocks took {time.monotonic() - started:.1f} s", file=sys.stderr)

        def convert_model(run, levels):
            return model.convert_levels(folder, root, params, frames(levels))[1:]

        modelled = [Search(code, code + 1, MODEL_BRACKET) for code in TRANSITIONS]
        model_runs = bisect(convert_model, modelled, MODEL_RESOLUTION, MODEL_RUNS)

        # TRANSISTORS
        includes = [header, netlist] + [os.path.join(root, "cells", name) for name in
                                        ("gansa.spice", "gansa_analog.spice", "dac.spice")]
        includes.append(agreement.logic_cell(root, folder))
        with open(os.path.join(root, "benches", "agreement.cir")) as fragment:
            text = fragment.read() + ACCURACY

        def convert_transistors(run, levels):
            begun = time.monotonic()
            deck = os.path.join(folder, f"transitions_{run}.cir")
            agreement.converter_deck(deck, includes, text, frames(levels))
            values = blocks.run(deck, os.path.join(folder, f"transitions_{run}.log"), 2400)
            codes = []
            for frame in range(2, len(levels) + 2):
                name = f"transistor_code_{frame}"
                if name not in values:
                    raise blocks.BlockError(f"ngspice printed no {name} in run {run}")
                codes.append(int(round(values[name])))
            trials = ", ".join(f"{level:.4f} -> {code}" for level, code in zip(levels, codes))
            print(f"run {run}: {trials} ({time.monotonic() - begun:.1f} s)", file=sys.stderr)
            return codes

        measured = [Search(search.code, search.level, BRACKET) for search in modelled]
        runs = bisect(convert_transistors, measured, resolution, RUNS)
    except (blocks.BlockError, model.ModelError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"transition bench failed: {error!r}", file=sys.stderr)
        return 1

    # FIGURES
    differences = []
    for transistor, modelled_level in zip(measured, modelled):
        name = f"{transistor.code}_{transistor.code + 1}"
        difference = transistor.level - modelled_level.level
        differences.append(difference)
        print(f"transistor_{name}_lsb = {transistor.level:.4f}")
        print(f"model_{name}_lsb = {modelled_level.level:.4f}")
        print(f"difference_{name}_lsb = {difference:.4f}")
    print(f"largest_difference_lsb = {max(abs(value) for value in differences):.4f}")
    print(f"resolution_lsb = {max(search.high - search.low for search in measured):.4f}")
    print(f"transistor_runs = {runs}")
    print(f"model_runs = {model_runs}")
    print(f"reltol = {float(os.environ.get('SIGNOFF_RELTOL') or RELTOL):g}")
    print(f"transition bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
