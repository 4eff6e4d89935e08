#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
import histogram  # noqa: E402
import logic  # noqa: E402
import model_blocks as blocks  # noqa: E402
import seam  # noqa: E402
import spectrum  # noqa: E402
from records import RecordError  # noqa: E402

SOURCES = logic.RTL + logic.MODEL + ["model/model_run.sv"]

# RECORDS
# The sine: -1 dBFS at 980 kHz, 2007 cycles in 4096 frames. The ramp: 8 LSB past each end,
# so that an offset of a few mV still reaches both end codes, at 66 hits a code.
SINE_SAMPLES = 4096
SINE_CYCLES = 2007
SINE_AMPLITUDE = 0.891251 * blocks.VREF / 2
RAMP_MARGIN = 8 * blocks.LSB
HITS = 66  # the histogram needs 64 at least; the margin keeps rounding clear of it
RAMP_SAMPLES = HITS * (512 + 16)
DUTY = 45  # percent high, the converter benches' short high phase

# The register takes the decision at the rising edge that ends the strobe's low phase,
# which at 55 % duty is 0.45 of a period, less the flip-flop's setup.
DECISION_WINDOW = 0.45 * blocks.PERIOD - 0.5e-9

PARAMETERS = [
    "vref", "vcom",
    "weight_8", "weight_7", "weight_6", "weight_5", "weight_4", "weight_extra",
    "weight_3", "weight_2", "weight_1", "weight_0",
    "sampling_noise_v", "comparator_threshold_v", "comparator_noise_v",
    "injection_v", "injection_per_level", "injection_per_previous",
    "comparator_delay_s", "comparator_overdrive_v", "comparator_tau_s", "decision_window_s",
    "lag_s", "lag_per_level_s_per_v", "lag_per_previous_s_per_v",
]


class ModelError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockError(f"{name} is not set")
    return value


def signoff_paths():
    """The run folder, made if missing, and the header and netlist that signoff wrote."""
    folder = environment("SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)
    return (folder, os.path.abspath(environment("SIGNOFF_HEADER")),
            os.path.abspath(environment("SIGNOFF_NETLIST")))


# BLOCKS

def measure_blocks(folder, root):
    """Front end and comparator at this corner and sample, each in a short deck."""
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    temperature = float(environment("SIGNOFF_TEMP"))
    includes = [header, netlist, os.path.join(root, "cells", "dac.spice")]

    with open(os.path.join(root, "benches", "model_frontend.cir")) as fragment:
        text = fragment.read()
    deck = os.path.join(folder, "model_frontend.cir")
    frames, pairs = blocks.frontend_deck(deck, includes, text)
    values = blocks.run(deck, os.path.join(folder, "model_frontend.log"), 1500)
    parameters = blocks.frontend_figures(values, frames, pairs, temperature)

    with open(os.path.join(root, "benches", "model_comparator.cir")) as fragment:
        text = fragment.read()
    deck = os.path.join(folder, "model_comparator.cir")
    blocks.comparator_deck(deck, includes[:2], text)
    values = blocks.run(deck, os.path.join(folder, "model_comparator.log"), 900)
    parameters.update(blocks.comparator_figures(values))

    # The comparator's own threshold, against vx - refn. The model adds the injection,
    # which moves refn, frame by frame.
    parameters["comparator_threshold_v"] = parameters["block_threshold_v"]
    parameters["decision_window_s"] = DECISION_WINDOW

    (bridge_w, bridge_l), cxy, cpy = seam.capacitances(seam.cdac_lines(netlist))
    parameters["cpy_ff"] = cpy * 1e15
    parameters["cxy_ff"] = cxy * 1e15
    return parameters


def write_parameters(folder, parameters, noise=True, name="model.params"):
    """The model's parameter file; the noise can be left out for a noise-free run."""
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("# Written by benches/model.py from the block runs of this corner "
                     "and sample\n")
        for key in PARAMETERS:
            value = parameters[key]
            if not noise and key in ("sampling_noise_v", "comparator_noise_v"):
                value = 0.0
            handle.write(f"{key} {value:.9g}\n")
        handle.write(f"seed {seed}\n")
    return path


# MODEL RUNS

def compile_model(folder, root):
    image = os.path.join(folder, "model_run.vvp")
    if not os.path.exists(image):
        sources = [os.path.join(root, name) for name in SOURCES]
        result = subprocess.run(["iverilog", *logic.IVERILOG_FLAGS, "-s",
                                 "model_run", "-o", image] + sources,
                                capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(folder, root, params, name, arguments, count):
    image = compile_model(folder, root)
    out = os.path.join(folder, f"{name}.codes")
    log = os.path.join(folder, f"{name}.log")
    command = ["vvp", "-n", image, f"+params={params}", f"+duty={DUTY}", f"+out={out}"]
    with open(log, "w") as handle:
        status = subprocess.run(command + arguments, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=900).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0 or "FATAL" in text.upper():
        raise ModelError(f"the model run {name} failed, see {log}")
    with open(out) as handle:
        words = handle.read().split()
    try:
        codes = [int(word) for word in words]
    except ValueError:
        raise ModelError(f"{out} holds something that is not a code") from None
    if len(codes) != count:
        raise ModelError(f"{out} holds {len(codes)} codes, not {count}")
    late = [line for line in text.splitlines() if line.startswith("late_decisions = ")]
    if len(late) != 1:
        raise ModelError(f"the model run {name} printed no count of late decisions")
    return codes, int(late[0].split("=")[1])


def convert_levels(folder, root, params, levels):
    path = os.path.join(folder, "levels.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{level:.9g}\n" for level in levels)
    codes, _ = run_model(folder, root, params, "levels", ["+mode=levels", f"+levels={path}"],
                         len(levels))
    return codes


def sine(folder, root, params, name):
    codes, late = run_model(folder, root, params, name, [
        "+mode=sine", f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}",
        f"+amplitude={SINE_AMPLITUDE:.9g}", f"+offset={blocks.VCOM:.9g}"], SINE_SAMPLES)
    return spectrum.figures(codes, SINE_CYCLES, SINE_SAMPLES), late


def ramp(folder, root, params):
    start = -RAMP_MARGIN
    stop = blocks.VREF + RAMP_MARGIN
    codes, late = run_model(folder, root, params, "ramp", [
        "+mode=ramp", f"+from={start:.9g}", f"+to={stop:.9g}", f"+samples={RAMP_SAMPLES}"],
        RAMP_SAMPLES)
    return histogram.figures(codes, 9, start, stop, blocks.LSB, RAMP_SAMPLES), late


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise-free", action="store_true",
                        help="also convert the sine with the noise left out")
    options = parser.parse_args()
    started = time.monotonic()
    root = os.getcwd()
    try:
        folder = environment("SIGNOFF_DIR")
        os.makedirs(folder, exist_ok=True)
        parameters = measure_blocks(folder, root)
        params = write_parameters(folder, parameters)
        dynamic, sine_late = sine(folder, root, params, "sine")
        static, ramp_late = ramp(folder, root, params)
        if options.noise_free:
            quiet = write_parameters(folder, parameters, noise=False, name="noise_free.params")
            noise_free, _ = sine(folder, root, quiet, "sine_noise_free")
    except (blocks.BlockError, ModelError, RecordError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error!r}", file=sys.stderr)
        return 1

    # FIGURES
    figures = {
        "sndr_db": dynamic["sndr_db"],
        "sfdr_db": dynamic["sfdr_db"],
        "hd2_dbc": dynamic["hd2_dbc"],
        "hd3_dbc": dynamic["hd3_dbc"],
        "enob": dynamic["enob"],
        "dnl_max_lsb": static["dnl_max_lsb"],
        "dnl_max_code": static["dnl_max_code"],
        "dnl_min_lsb": static["dnl_min_lsb"],
        "dnl_min_code": static["dnl_min_code"],
        "inl_max_lsb": static["inl_max_lsb"],
        "inl_max_code": static["inl_max_code"],
        "inl_min_lsb": static["inl_min_lsb"],
        "inl_min_code": static["inl_min_code"],
        "inl_ideal_lsb": static["inl_ideal_lsb"],
        "missing_codes": len(static["missing_codes"]),
        "hits_per_code": static["hits_per_code"],
        "fft_length": SINE_SAMPLES,
        "late_decisions": sine_late + ramp_late,
        "comparator_noise_uv": parameters["comparator_noise_v"] * 1e6,
    }
    if options.noise_free:
        figures["sndr_noise_free_db"] = noise_free["sndr_db"]
        figures["hd2_noise_free_dbc"] = noise_free["hd2_dbc"]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")

    # DNL AND INL FOR THE DATASHEET
    with open(os.path.join(folder, "linearity.csv"), "w") as handle:
        handle.write("code,dnl_lsb,inl_lsb\n")
        for code in sorted(static["dnl"]):
            handle.write(f"{code},{static['dnl'][code]:.5f},{static['inl'][code]:.5f}\n")
    print(f"model bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
