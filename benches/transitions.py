#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import agreement
import model
import model_blocks as blocks

# The code below each transition: the seam, the next carry, the major carry with its two
# neighbours, and a carry in the MSB section.
TRANSITIONS = [15, 31, 254, 255, 256, 383]
RESOLUTION = 0.05          # LSB, widest bracket left on the transistors
MODEL_RESOLUTION = 0.005   # LSB, on the model
BRACKET = 0.4              # LSB either side of the model's level, on the transistors
MODEL_BRACKET = 8.0        # LSB either side of the ideal level, on the model
RUNS = 12                  # transistor steps at most
MODEL_RUNS = 24
JOBS = int(os.environ.get("GANSA_BENCH_JOBS") or 4)  # ngspice runs side by side, one thread each

# Chosen by a convergence check at tt. A reltol given by --at follows it in the deck.
RELTOL = 1e-4
ACCURACY = (f"\n* TRANSITION BENCH ACCURACY\n.param reltol = {RELTOL:g}\n"
            ".options reltol={reltol}\n")


def previous_levels(code):
    """Each transition is converted after a frame at its own level (the centre of the code
    below it) and after a frame at the far end of the range."""
    level = code + 1
    far = 0.5 if level >= 256 else 511.5
    return {"own": code + 0.5, "far": far}


class Search:
    """Bisection of one transition's input level, in LSB, each trial after a frame at
    `previous`.

    An end of the first bracket is only assumed; if the search closes on an end that no
    conversion has seen, that end is converted, and the bracket moves on past it when the
    code there is on the wrong side.
    """

    def __init__(self, code, previous, centre, half_width):
        self.code = code
        self.previous = previous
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
    """Every open search's trial converted in one step, each after its previous frame."""
    for run in range(runs + 1):
        trials = [search.trial(resolution) for search in searches]
        if all(trial is None for trial in trials):
            return run
        if run == runs:
            break
        active = [(search, trial) for search, trial in zip(searches, trials) if trial is not None]
        codes = convert(run, [(search.previous, trial) for search, trial in active])
        for (search, trial), code in zip(active, codes):
            search.record(trial, code)
    raise blocks.BlockError(f"the search took more than {runs} conversion runs")


def frames(pairs):
    """Volts of each frame: the first valid frame takes its input during reset, so it
    repeats the first level; then each pair's previous frame and its trial."""
    levels = [pairs[0][0]] + [level for pair in pairs for level in pair]
    return [level * blocks.LSB for level in levels]


def trial_codes(codes):
    """The trial's code of each pair, from the codes of the frames after the first."""
    return codes[1::2]


def dnl(levels):
    """DNL of codes 255 and 256 from the transitions either side of each, own-level frames."""
    return {255: levels[255] - levels[254] - 1, 256: levels[256] - levels[255] - 1}


def main():
    started = time.monotonic()
    root = os.getcwd()
    try:
        # A convergence check needs a finer bracket than the figure does.
        resolution = float(os.environ.get("SIGNOFF_TRANSITION_RESOLUTION") or RESOLUTION)
        folder, header, netlist = model.signoff_paths()

        # MODEL WITH THIS CORNER'S PARAMETERS, NO NOISE
        parameters = model.measure_blocks(folder, root)
        params = model.write_parameters(folder, parameters, noise=False,
                                        name="noise_free.params")
        print(f"model blocks took {time.monotonic() - started:.1f} s", file=sys.stderr)

        def convert_model(run, pairs):
            return trial_codes(model.convert_levels(folder, root, params, frames(pairs))[1:])

        modelled = [Search(code, previous, code + 1, MODEL_BRACKET)
                    for code in TRANSITIONS for previous in previous_levels(code).values()]
        model_runs = bisect(convert_model, modelled, MODEL_RESOLUTION, MODEL_RUNS)

        # TRANSISTORS
        # The pairs of a step are shared among a few transients side by side.
        includes = agreement.converter_includes(root, folder, header, netlist)
        text = agreement.converter_fragment(root, ACCURACY)

        def transient(job):
            run, part, pairs = job
            begun = time.monotonic()
            name = f"transitions_{run}_{part}"
            deck = os.path.join(folder, f"{name}.cir")
            levels = frames(pairs)
            agreement.converter_deck(deck, includes, text, levels)
            values = blocks.run(deck, os.path.join(folder, f"{name}.log"), 3600)
            codes = []
            for frame in range(2, len(levels) + 1):
                key = f"transistor_code_{frame}"
                if key not in values:
                    raise blocks.BlockError(f"ngspice printed no {key} in {name}")
                codes.append(int(round(values[key])))
            trials = ", ".join(f"{trial:.4f} after {previous:g} -> {code}" for (previous, trial), code
                               in zip(pairs, trial_codes(codes)))
            print(f"{name}: {trials} ({time.monotonic() - begun:.1f} s)", file=sys.stderr)
            return trial_codes(codes)

        def convert_transistors(run, pairs):
            parts = min(JOBS, len(pairs))
            jobs = [(run, part, pairs[part::parts]) for part in range(parts)]
            with ThreadPoolExecutor(parts) as pool:
                results = list(pool.map(transient, jobs))
            codes = [None] * len(pairs)
            for part, part_codes in enumerate(results):
                codes[part::parts] = part_codes
            return codes

        measured = [Search(search.code, search.previous, search.level, BRACKET)
                    for search in modelled]
        runs = bisect(convert_transistors, measured, resolution, RUNS)
    except (blocks.BlockError, model.ModelError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"transition bench failed: {error!r}", file=sys.stderr)
        return 1

    # FIGURES
    differences = []
    own = {"transistor": {}, "model": {}}
    for transistor, modelled_level in zip(measured, modelled):
        after = "own" if transistor.previous == previous_levels(transistor.code)["own"] else "far"
        name = f"{transistor.code}_{transistor.code + 1}_after_{after}"
        difference = transistor.level - modelled_level.level
        differences.append(difference)
        print(f"transistor_{name}_lsb = {transistor.level:.4f}")
        print(f"model_{name}_lsb = {modelled_level.level:.4f}")
        print(f"difference_{name}_lsb = {difference:.4f}")
        if after == "own":
            own["transistor"][transistor.code] = transistor.level
            own["model"][modelled_level.code] = modelled_level.level
    print(f"largest_difference_lsb = {max(abs(value) for value in differences):.4f}")
    for source, levels in own.items():
        codes = dnl(levels)
        for code, value in codes.items():
            print(f"{source}_dnl_{code}_lsb = {value:.4f}")
        print(f"{source}_dnl_worst_lsb = {max(codes.values(), key=abs):.4f}")
    print(f"resolution_lsb = {max(search.high - search.low for search in measured):.4f}")
    print(f"transistor_runs = {runs}")
    print(f"model_runs = {model_runs}")
    print(f"reltol = {float(os.environ.get('SIGNOFF_RELTOL') or RELTOL):g}")
    print(f"transition bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
