#!/usr/bin/env python3
import os
import re
import sys

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
import spectrum  # noqa: E402
from records import RecordError  # noqa: E402

RECORD = re.compile(r"^sine record (\d+) frames (\d+) cycles$")
FRAME = re.compile(r"^sine frame (\d+) code (\d+)$")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RecordError("SIGNOFF_DIR is not set")
        with open(os.path.join(folder, "run.log")) as log:
            lines = [line.strip() for line in log]
        records = [RECORD.match(line) for line in lines if RECORD.match(line)]
        if len(records) != 1:
            raise RecordError(f"{len(records)} record lines in run.log")
        samples, cycles = (int(value) for value in records[0].groups())
        codes = {}
        for line in lines:
            match = FRAME.match(line)
            if match:
                frame, code = (int(value) for value in match.groups())
                if frame in codes:
                    raise RecordError(f"frame {frame} printed twice")
                codes[frame] = code
        if sorted(codes) != list(range(1, samples + 1)):
            raise RecordError(f"{len(codes)} of {samples} frames printed")
        figures = spectrum.figures([codes[k] for k in range(1, samples + 1)], cycles, samples)
    except (RecordError, OSError) as error:
        print(f"sine post failed: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "hd2_dbc", "hd3_dbc", "signal_dbfs", "enob"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
