#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time

RTL = [
    "rtl/clock_gate.sv",
    "rtl/reset_synchroniser.sv",
    "rtl/frame_sequencer.sv",
    "rtl/sar_register.sv",
    "rtl/output_register.sv",
    "rtl/gansa_logic.sv",
]
MODEL = ["model/gansa_frontend.sv", "model/gansa_model.sv"]
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
IDEAL_PARAMS = "tests/cases/model_ideal.params"
DEFAULT_FOLDER = "build/logic_bench"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
VERDICT = re.compile(r": FAIL: \d+ (failures|errors)$")


class BenchError(Exception):
    pass


class Bench:
    def __init__(self, top, sources, plusargs, figures):
        self.top = top
        self.sources = sources
        self.plusargs = plusargs
        self.figures = figures  # name in the bench output: figure name


BENCHES = [
    Bench("gansa_model_tb", RTL + MODEL + ["tests/logic/gansa_model_tb.sv"],
          [f"+params={os.path.abspath(IDEAL_PARAMS)}"],
          {"failures": "failures", "codes_checked": "codes_checked",
           "late_decisions": "late_decisions"}),
    Bench("gansa_logic_tb", RTL + ["tests/logic/gansa_logic_tb.sv"], [],
          {"unknown_outputs": "unknown_outputs", "errors": "reset_errors",
           "codes_checked": "reset_codes_checked"}),
]


def run(command, log):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        stream.write(done.stdout)
    return done.returncode, done.stdout


def compile_bench(bench, folder):
    image = os.path.join(folder, f"{bench.top}.vvp")
    code, text = run(["iverilog", *IVERILOG_FLAGS, "-s", bench.top, "-o", image, *bench.sources],
                     os.path.join(folder, f"{bench.top}.compile.log"))
    if code != 0:
        raise BenchError(f"{bench.top} did not compile:\n{text}")
    return image


def run_bench(bench, image, folder):
    code, text = run(["vvp", "-n", image, *bench.plusargs], os.path.join(folder, f"{bench.top}.log"))
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in bench.figures:
            name = bench.figures[match.group(1)]
            if name in found:
                raise BenchError(f"{bench.top} printed {match.group(1)} twice")
            found[name] = int(match.group(2))

    # Icarus prints FATAL for $fatal, which also covers each bench's own time-out. A bench
    # that ran to its end and counted failures stops with its verdict: its figures are
    # whole, and the failures are judged as figures, not as a crash.
    fatal = [line for line in text.splitlines() if line.startswith("FATAL")]
    verdict = len(fatal) == 1 and VERDICT.search(fatal[0]) and code == 1
    missing = [name for name in bench.figures if bench.figures[name] not in found]
    problems = []
    if code != 0 and not verdict:
        problems.append(f"vvp exit code {code}")
    if fatal and not verdict:
        problems.append(fatal[0])
    if missing:
        problems.append("no " + ", ".join(missing))
    return found, problems, text


def main():
    started = time.monotonic()
    folder = os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER
    os.makedirs(folder, exist_ok=True)

    figures = {}
    failed = []
    try:
        for bench in BENCHES:
            image = compile_bench(bench, folder)
            found, problems, text = run_bench(bench, image, folder)
            figures.update(found)
            if problems:
                failed.append(f"{bench.top}: " + "; ".join(problems))
                print(text, file=sys.stderr)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"logic bench took {time.monotonic() - started:.1f} s", file=sys.stderr)
    if failed:
        print("logic bench failed: " + " | ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
