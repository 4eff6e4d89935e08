#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

VREF = 1.2
VCOM = VREF / 2
LSB = VREF / 512
CODE_LIMIT = 31
MAGNITUDE_BITS = 5
STEP_GUESS = 0.6e-3  # only orders the first trials, until a frame at a code gives the step
RESOLUTION = 0.05 * LSB
WIDE_BRACKET = 3 * LSB
NARROW_BRACKET = 0.75 * LSB  # the trim leaves about half a step, and drift has stayed under 0.6 LSB
STEP_BRACKET = LSB  # about 16 steps of 10 % error
STEP_MIN_CODE = 8
STEP_CODE = 16
SLOPE_SPAN = 0.5 * LSB  # least spread of vin at one code for the slope of the comparator input

# Without a maximum step ngspice limits its step to the print step of 0.1 ns,
# which made a trial five times slower.
TRAN_STEP_NS = 0.1
TRAN_MAX_STEP_NS = 1.0
STOP_AFTER_NS = 0.5  # a trial stops this long after its last decision is read
RUN_FRAMES = 64  # frames of one transient, after which a new one is started
UNDECIDED_BAND = 0.25  # share of vdd either side of vdd/2 that is no decision


class TrimError(Exception):
    pass


# CODE AND PINS

def code_to_pins(code):
    """Levels of trim0 .. trim5 for a signed code, trim5 being the sign."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"trim code {code!r} is not an integer")
    if abs(code) > CODE_LIMIT:
        raise ValueError(f"trim code {code} is outside +/-{CODE_LIMIT}")
    magnitude = abs(code)
    pins = [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)]
    pins.append(1 if code < 0 else 0)
    return tuple(pins)


def pin_params(pins):
    return {f"trim{index}": level for index, level in enumerate(pins)}


# DECISIONS

def decide(frontend, vin, code, votes=1):
    """Majority of `votes` MSB decisions, true when vin is above the threshold."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be a positive odd count, not {votes}")
    # The first frame after a code change is dropped, because the taps are still
    # recovering in it. A change of vin alone needs no such frame, and neither does a
    # new transient, which starts with the pins at their levels.
    pins = code_to_pins(code)
    changed = pins != getattr(frontend, "pins", None) and not getattr(frontend, "fresh", False)
    count = votes + 1 if changed else votes
    decisions = list(frontend.frames(vin, pins, count))
    if len(decisions) != count:
        raise TrimError(f"asked for {count} frames, got {len(decisions)}")
    for decision in decisions:
        if not isinstance(decision, bool):
            raise TrimError(f"decision {decision!r} is not a boolean")
    return 2 * sum(decisions[count - votes:]) > votes


# ONE CONDITION

class Condition:
    """Decisions read on one front end at one condition, kept by code and vin so that
    none is read twice, and the comparator input (vx - refn before the strobe) of each
    frame read.

    At a code the input is linear in vin, and the comparator flips at nearly the same
    input at every code, so once one threshold is known, a frame at another code
    predicts that code's threshold. A prediction only centres a bracket, and the
    offset is still bisected from decisions on both sides.
    """

    def __init__(self, frontend, votes=1):
        self.frontend = frontend
        self.votes = votes
        self.decisions = {}  # code: {vin: decision}
        self.readings = []  # (code, vin, comparator input) of each frame read
        self.flip_level = None  # comparator input at the last threshold found

    def decide(self, vin, code):
        known = self.decisions.setdefault(code, {})
        if vin not in known:
            known[vin] = decide(self.frontend, vin, code, self.votes)
            levels = getattr(self.frontend, "levels", None)
            if levels:
                self.readings.append((code, vin, levels[-1]))
        return known[vin]

    def bounds(self, code):
        """Highest vin decided low and lowest vin decided high at a code, or None."""
        known = self.decisions.get(code, {})
        below = [vin for vin, high in known.items() if not high]
        above = [vin for vin, high in known.items() if high]
        return max(below, default=None), min(above, default=None)

    def slope(self):
        """Comparator input against vin, from the two frames furthest apart at one code."""
        spread = {}
        for code, vin, level in self.readings:
            low, high = spread.get(code, ((vin, level), (vin, level)))
            spread[code] = (min(low, (vin, level)), max(high, (vin, level)))
        best = None
        for (low_vin, low_level), (high_vin, high_level) in spread.values():
            span = high_vin - low_vin
            if span >= SLOPE_SPAN and (best is None or span > best[0]):
                best = (span, (high_level - low_level) / span)
        return best[1] if best else None

    def latest(self, code):
        """Vin and comparator input of the latest frame read at a code, or None."""
        for trial, vin, level in reversed(self.readings):
            if trial == code:
                return vin, level
        return None

    def predict(self, code):
        """Vin at which the comparator should flip at a code, from its latest frame."""
        slope = self.slope()
        latest = self.latest(code)
        if self.flip_level is None or not slope or latest is None:
            return None
        vin, level = latest
        predicted = vin + (self.flip_level - level) / slope
        return predicted if 0 < predicted < VREF else None

    def step(self, untrimmed):
        """Trim step predicted by the latest frame at a code other than 0, else the guess."""
        for code, _, _ in reversed(self.readings):
            predicted = self.predict(code) if code else None
            if predicted is not None:
                return (predicted - VCOM - untrimmed) / code
        return STEP_GUESS

    def offset(self, code, guess=0.0, half_span=WIDE_BRACKET, resolution=RESOLUTION):
        """Threshold minus Vcom at a code, bisected on vin to `resolution`.

        Once a threshold is known here, the bracket is the prediction plus or minus
        `resolution`, after a first frame at the guess if the code has none yet.
        """
        if self.flip_level is not None:
            if self.latest(code) is None:
                self.decide(VCOM + guess, code)
            predicted = self.predict(code)
            if predicted is not None:
                guess, half_span = predicted - VCOM, resolution
        low, high = self.bisect(code, VCOM + guess, half_span, resolution)

        threshold = (low + high) / 2
        slope = self.slope()
        latest = self.latest(code)
        if slope and latest is not None:
            vin, level = latest
            self.flip_level = level + slope * (threshold - vin)
        return threshold - VCOM

    def bisect(self, code, centre, half_span, resolution):
        """Ends of the last bracket, decided low and high, at most `resolution` apart."""
        low, high = centre - half_span, centre + half_span
        while True:
            # KNOWN DECISIONS
            # A decision already read at the code moves an end onto it, and the bracket
            # past it where the bracket misses the threshold that they leave.
            below, above = self.bounds(code)
            if below is not None and above is not None and below >= above:
                raise TrimError(f"decisions at code {code} contradict each other")
            if above is not None and low >= above:
                low, high = above - 2 * half_span, above
            elif below is not None and high <= below:
                low, high = below, below + 2 * half_span
            low_seen = below is not None and below >= low
            high_seen = above is not None and above <= high
            if low_seen:
                low = below
            if high_seen:
                high = above
            if low < 0 or high > VREF:
                raise TrimError(f"no threshold within the input range at code {code}")

            # BISECT
            while high - low > resolution:
                middle = (low + high) / 2
                if self.decide(middle, code):
                    high, high_seen = middle, True
                else:
                    low, low_seen = middle, True

            # WIDEN
            # An end that was never decided on may hide a threshold outside the bracket.
            width = 4 * half_span
            if not low_seen:
                if self.decide(low, code):
                    high, low = low, low - width
                    half_span *= 2
                    continue
            if not high_seen:
                if not self.decide(high, code):
                    low, high = high, high + width
                    half_span *= 2
                    continue
            return low, high


def measure_offset(frontend, code, votes=1, guess=0.0, half_span=WIDE_BRACKET,
                   resolution=RESOLUTION):
    """Threshold minus Vcom at a code, bisected on vin to `resolution`."""
    return Condition(frontend, votes).offset(code, guess, half_span, resolution)


def worst(offsets):
    """Offset of largest magnitude, with its sign."""
    values = list(offsets)
    if not values:
        raise TrimError("no offset to judge")
    for value in values:
        if not math.isfinite(value):
            raise TrimError(f"offset {value} is not a number")
    return max(values, key=abs)


# PROCEDURE

@dataclass
class TrimResult:
    code: int
    untrimmed: float  # V, code 0 at the trim condition
    step: float  # V a count
    trimmed: float  # V, at the trim condition
    checks: dict = field(default_factory=dict)  # V, by condition name

    @property
    def residual(self):
        return worst([self.trimmed, *self.checks.values()])


def trim_code(condition, untrimmed, untrimmed_high):
    """Largest magnitude whose decision at Vcom is still the untrimmed one, signed to move
    the threshold towards Vcom.

    With a monotonic trim this is the code that a bisection of the magnitude finds. The
    step that the frames read so far give predicts it, and the magnitude above is read
    first, so that mostly two codes are read and the last one is the code returned.
    """
    sign = 1 if untrimmed_high else -1
    kept, flipped = 0, CODE_LIMIT + 1  # magnitudes known to keep and to flip the decision
    while flipped - kept > 1:
        step = condition.step(untrimmed)
        if step > 0:
            magnitude = min(max(math.floor(abs(untrimmed) / step), kept), flipped - 1)
        else:
            magnitude = (kept + flipped) // 2
        for trial in (magnitude + 1, magnitude):
            if kept < trial < flipped:
                if condition.decide(VCOM, sign * trial) == untrimmed_high:
                    kept = trial
                else:
                    flipped = trial
    return sign * kept


def run_trim(frontend, votes=1, step_resolution=RESOLUTION):
    """The step comes from two offsets, each read to `step_resolution`, so it is read to about
    a sixteenth of that."""
    condition = Condition(frontend, votes)

    # UNTRIMMED OFFSET
    # Read first and blind, at 1, 2, 4 ... LSB from Vcom on the side that the decision at
    # Vcom gives, until the decision turns. The threshold found lets one frame at each
    # later code predict that code's threshold.
    untrimmed_high = condition.decide(VCOM, 0)
    direction = -1 if untrimmed_high else 1
    kept, distance = 0.0, LSB
    while condition.decide(VCOM + direction * distance, 0) == untrimmed_high:
        kept, distance = distance, 2 * distance
        if not 0 < VCOM + direction * distance < VREF:
            raise TrimError("no threshold within the input range at code 0")
    untrimmed = condition.offset(0, direction * (kept + distance) / 2, (distance - kept) / 2,
                                 step_resolution)
    code = trim_code(condition, untrimmed, untrimmed_high)

    # STEP
    # A small code gives a coarse step, so the offset at 16 is measured for it.
    if abs(code) >= STEP_MIN_CODE:
        trimmed = condition.offset(code, 0.0, NARROW_BRACKET, step_resolution)
        other, other_offset = code, trimmed
    else:
        trimmed = condition.offset(code, 0.0, NARROW_BRACKET)
        other = STEP_CODE if code >= 0 else -STEP_CODE
        guess = untrimmed + other * condition.step(untrimmed)
        other_offset = condition.offset(other, guess, STEP_BRACKET, step_resolution)
    step = (other_offset - untrimmed) / other

    return TrimResult(code, untrimmed, step, trimmed)


def check_offsets(result, frontends, votes=1):
    """Offset with the found code on each (name, front end) of the same die."""
    for name, frontend in frontends:
        result.checks[name] = measure_offset(frontend, result.code, votes, result.trimmed,
                                             NARROW_BRACKET)
    return result


# NGSPICE OUTPUT

FAILURES = [
    re.compile(pattern, re.IGNORECASE) for pattern in (
        r"\berror\b",
        r"timestep too small",
        r"singular matrix",
        r"aborted",
        r"\bfailed!",
        r"no such vector",
        r"not available",
        r"can't find",
    )
]
PROMPT = re.compile(r"^ngspice \d+ -> ")


def check_transcript(text):
    lines = [PROMPT.sub("", line) for line in text.splitlines()]
    for line in lines:
        for failure in FAILURES:
            if failure.search(line):
                raise TrimError(f"ngspice failed: {line.strip()}")
    return lines


def printed_values(text, names):
    """Values printed as `name = number`, for the names that the pattern `names` matches."""
    pattern = re.compile(rf"^\s*({names})\s*=\s*(\S+)")
    values = {}
    for line in check_transcript(text):
        match = pattern.match(line)
        if not match:
            continue
        name, number = match.groups()
        if name in values:
            raise TrimError(f"{name} printed twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise TrimError(f"unreadable value {number!r} for {name}") from None
    return values


def parse_decisions(text, count):
    """Decisions of `count` frames from the transcript of one trial."""
    values = printed_values(text, r"trim_(?:decision|supply)_\d+")
    decisions = []
    for frame in range(count):
        decision = values.get(f"trim_decision_{frame}")
        supply = values.get(f"trim_supply_{frame}")
        if decision is None or supply is None:
            raise TrimError(f"no decision printed for frame {frame}")
        if not (math.isfinite(decision) and math.isfinite(supply)) or supply < 0.5:
            raise TrimError(f"frame {frame}: decision {decision} V with vdd {supply} V")
        if abs(decision - supply / 2) < UNDECIDED_BAND * supply:
            raise TrimError(f"frame {frame}: decision {decision} V is no logic level")
        decisions.append(decision > supply / 2)
    return decisions


def parse_levels(text, count):
    """Comparator input, vx - refn before the strobe, of `count` frames."""
    values = printed_values(text, r"trim_(?:vx|refn)_\d+")
    levels = []
    for frame in range(count):
        vx = values.get(f"trim_vx_{frame}")
        refn = values.get(f"trim_refn_{frame}")
        if vx is None or refn is None:
            raise TrimError(f"no comparator input printed for frame {frame}")
        if not (math.isfinite(vx) and math.isfinite(refn)):
            raise TrimError(f"frame {frame}: vx {vx} V and refn {refn} V")
        levels.append(vx - refn)
    return levels


# NGSPICE FRONT END

class SpiceFrontend:
    """One ngspice process on a front-end deck, driven through a pipe.

    The process keeps its mismatch sample across alterparam and reset, so every
    trial at one condition sees the same devices. A trial continues the transient
    of the last one: the input and pin sources are altered at the end of a frame
    and the run resumes, so that a bisection step costs one frame. A new transient
    starts from the operating point with the input and pins at their levels, and
    its first frame is read. At code -16 its comparator input before the strobe was
    18 uV from its value six frames later, against 43 uV from its value four frames
    later in the first frame after a change from code 0, which is dropped.
    """

    def __init__(self, deck, log=None, command=None):
        self.deck = deck
        self.log = open(log, "w") if log else None
        self.count = 0
        self.process = subprocess.Popen(
            command or ["stdbuf", "-oL", "-eL", "ngspice", "-p", deck],
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1, cwd=os.path.dirname(os.path.abspath(deck)))
        try:
            check_transcript(self.send(["set num_threads=1"]))
            self.frame_ns = self.read_value("@rtrim_frame[resistance]")
            self.decide_ns = self.read_value("@rtrim_decide[resistance]")
            self.input_ns = self.read_value("@rtrim_input[resistance]")
            self.supply = self.read_value("@rtrim_supply[resistance]")
            if not 0 < self.decide_ns < self.frame_ns - STOP_AFTER_NS:
                raise TrimError(f"decide_ns {self.decide_ns} is not within frame_ns {self.frame_ns}")
            if not 0 < self.input_ns < self.decide_ns:
                raise TrimError(f"input_ns {self.input_ns} is not before decide_ns {self.decide_ns}")
            self.pins = None
            self.sources = {}
            self.next_frame = None
            self.levels = []
        except BaseException:
            self.close()
            raise

    def send(self, commands):
        self.count += 1
        marker = f"@@trim_done_{self.count}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TrimError("ngspice has stopped") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.write_log(lines)
                raise TrimError("ngspice output ended before the run finished")
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        self.write_log(lines)
        return "\n".join(lines)

    def write_log(self, lines):
        if self.log:
            self.log.write("\n".join(lines) + "\n")
            self.log.flush()

    def read_value(self, vector):
        text = "\n".join(check_transcript(self.send([f"print {vector}"])))
        match = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        try:
            return float(match.group(1))
        except (AttributeError, ValueError):
            raise TrimError(f"could not read {vector} from the deck") from None

    @property
    def fresh(self):
        """True when the next trial starts a new transient."""
        return self.next_frame is None

    def frames(self, vin, pins, count):
        sources = {"Vin": vin}
        sources.update({f"Vt{index}": level * self.supply for index, level in enumerate(pins)})
        fresh = self.next_frame is None or self.next_frame + count > RUN_FRAMES
        first = 0 if fresh else self.next_frame
        last = first + count - 1
        stop = last * self.frame_ns + self.decide_ns + STOP_AFTER_NS
        if fresh:
            commands = [f"alterparam vin_level={vin:.9g}"]
            commands += [f"alterparam {name}={level}" for name, level in pin_params(pins).items()]
            commands += ["destroy all", "reset", "delete all", f"stop when time > {stop:.6g}n",
                         f"tran {TRAN_STEP_NS}n {RUN_FRAMES * self.frame_ns:.6g}n 0 {TRAN_MAX_STEP_NS}n"]
        else:
            commands = ["delete all"]
            commands += [f"alter {name} dc = {value:.9g}" for name, value in sources.items()
                         if value != self.sources.get(name)]
            commands += [f"stop when time > {stop:.6g}n", "resume"]
        for index, frame in enumerate(range(first, last + 1)):
            at = (frame * self.frame_ns + self.decide_ns) * 1e-9
            commands.append(f"meas tran trim_decision_{index} find v(decision) at={at:.9g}")
            commands.append(f"meas tran trim_supply_{index} find v(vdd) at={at:.9g}")
            at = (frame * self.frame_ns + self.input_ns) * 1e-9
            commands.append(f"meas tran trim_vx_{index} find v(vx) at={at:.9g}")
            commands.append(f"meas tran trim_refn_{index} find v(refn) at={at:.9g}")

        # A failed trial leaves the transient in an unknown state, so the next one starts afresh.
        self.next_frame = None
        text = self.send(commands)
        decisions = parse_decisions(text, count)
        self.levels = parse_levels(text, count)
        self.pins, self.sources, self.next_frame = pins, sources, last + 1
        return decisions

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.process.wait()
        self.process.stdout.close()
        if self.log:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# DECKS

def condition_header(source, target, temp=None, vdd=None):
    """Copy of a corner header at another temperature or supply.

    The seed line is kept, and ngspice draws the same mismatch from the same seed.
    """
    with open(source) as handle:
        lines = handle.read().splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    vdds = [index for index, line in enumerate(lines)
            if re.match(r"\s*\.param\s+vdd\s*=\s*\S+\s*$", line, re.I)]
    if len(temps) != 1 or len(vdds) != 1:
        raise TrimError(f"{source} must hold exactly one .temp and one .param vdd line")
    if temp is not None:
        lines[temps[0]] = f".temp {temp:g}"
    if vdd is not None:
        lines[vdds[0]] = f".param vdd={vdd:g}"
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_deck(path, title, includes):
    lines = [f"* {title}"]
    lines += [f".include {os.path.abspath(include)}" for include in includes]
    lines += [
        "",
        "* TRIAL",
        ".param vin_level=0.6",
        ".param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0",
        "",
        "* Frame timing and supply, read back from these resistors",
        "Rtrim_frame trim_frame 0 {frame_ns}",
        "Rtrim_decide trim_decide 0 {decide_ns}",
        "Rtrim_input trim_input 0 {input_ns}",
        "Rtrim_supply trim_supply 0 {vdd}",
        ".save v(decision) v(vdd) v(vx) v(refn)",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def frontend_includes(header, netlist, root, fragment=None):
    return [header, netlist, os.path.join(root, "cells", "dac.spice"),
            fragment or os.path.join(root, "benches", "trim_frontend.cir")]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Find the offset trim code of the front end at one condition.")
    parser.add_argument("--header", required=True, help="models, .temp, seed and .param vdd")
    parser.add_argument("--netlist", required=True, help="the leaf cells")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--fragment", help="front-end fragment (default benches/trim_frontend.cir)")
    parser.add_argument("--folder", default=".", help="where the deck and log are written")
    parser.add_argument("--temp", type=float, help="replace the header's temperature")
    parser.add_argument("--vdd", type=float, help="replace the header's supply")
    parser.add_argument("--votes", type=int, default=1, help="decisions a step, odd")
    arguments = parser.parse_args(argv)

    os.makedirs(arguments.folder, exist_ok=True)
    header = arguments.header
    if arguments.temp is not None or arguments.vdd is not None:
        header = os.path.join(arguments.folder, "trim_header.spice")
        condition_header(arguments.header, header, arguments.temp, arguments.vdd)
    deck = os.path.join(arguments.folder, "trim.cir")
    root = os.path.abspath(arguments.root)
    write_deck(deck, "Gansa offset trim search",
               frontend_includes(header, arguments.netlist, root, arguments.fragment))
    try:
        with SpiceFrontend(deck, os.path.join(arguments.folder, "trim.log")) as frontend:
            result = run_trim(frontend, votes=arguments.votes)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {result.code}")
    print(f"untrimmed_offset_mv = {result.untrimmed * 1e3:.4f}")
    print(f"untrimmed_offset_lsb = {result.untrimmed / LSB:.4f}")
    print(f"step_mv = {result.step * 1e3:.4f}")
    print(f"trimmed_offset_lsb = {result.trimmed / LSB:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
