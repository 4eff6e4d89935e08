#!/usr/bin/env python3
import math
import os
import re
import subprocess

VREF = 1.2
VCOM = VREF / 2
LSB = VREF / 512
PERIOD = 1 / 26e6
FRAME = 13 * PERIOD
DELAY = 0.7e-9  # clock edge to frame controls, as the logic places them
EDGE = 0.1e-9   # the logic's bridges drive 100 ps edges
BOLTZMANN = 1.380649e-23

PLATES = ("8", "7", "6", "5", "4", "extra", "3", "2", "1", "0")
STEPPED = ("8", "7", "6", "5", "4", "3", "2", "1", "0")  # the extra unit has no bit

# FRONT END SCHEDULE
# Each frame: level (V at the sampling instant), slope (V/s while tracking), and the code
# pairs whose difference is read on vx - refn once START has fallen. vx floats there on
# nonlinear gate and junction capacitance, so every pair keeps vx within 75 mV of Vcom,
# as a conversion does near its decisions: the MSB alone stepped from Vcom read 3.6 %
# light. The carries of bits 8, 7 and 6 and single steps of bits 5 to 0 give the nine
# weights. Flat frames at four levels, after frames at others, give the sampled weight and
# the injection, and ramps whose previous sample and level are spread give both lag terms.
SLOPE = 3e6          # V/s: a -1 dBFS sine near Nyquist has 3.3 V/us at Vcom
RAMP_ON = 2e-9       # the ramp runs on this long past the sample edge
HELD_READ = 25e-9    # after the sample edge, before START falls
CODE_READ = 30e-9    # after START falls, with the bits at the level's code
FRAMES = [
    (0.6, 0.0, []),  # bootstrap charging
    (0.6, 0.0, []),
    (0.3, 0.0, [(128, 127)]),
    (0.45, 0.0, [(192, 191)]),
    (0.85, 0.0, []),
    (0.6, SLOPE, []),
    (0.6, -SLOPE, []),
    (0.85, SLOPE, []),
    (0.35, -SLOPE, []),
    (0.35, SLOPE, []),
    (0.85, -SLOPE, []),
    (0.6, 0.0, [(256, 255), (256, 257), (256, 258), (256, 260), (256, 264), (256, 272),
                (256, 288)]),
]
FIRST_RECORDED = 1
STEP_DWELL = 30e-9
CHARGE_CURRENT = 10e-6
CHARGE_WIDTH = 1.0e-9  # flat top; the pulse ramps 0.1 ns at each end

# COMPARATOR
OVERDRIVE = 1.17e-3        # the specification's decision overdrive
SMALL_OVERDRIVE = 117e-6   # a decade down, for the regeneration time constant
FAR = 20e-3                # the first strobe's input, on the other side
BISECTIONS = 12            # 40 mV down to 10 uV
NOISE_FROM = 1e3
NOISE_TO = 1e11
DECISION_READ = 1.5 * PERIOD + 8e-9  # after the second strobe

# TIME STEPS
# The front end idles at its maximum step for most of each frame, so the step is 1 ns
# there. The comparator keeps the 10 ps print step as its maximum, because 20 ps moved its
# threshold by four bisection steps at fast, and its runs stop just after the decision.
FRONTEND_MAX_STEP = 1e-9
COMPARATOR_STOP = DECISION_READ + 0.5e-9

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILURES = re.compile(r"(^\s*error|timestep too small|singular matrix|aborted|"
                      r"no such vector|failed!)", re.IGNORECASE | re.MULTILINE)


class BlockError(Exception):
    pass


def code_of(level):
    return max(0, min(511, int(math.floor(level / LSB + 1e-6))))


def bits_of(code):
    return {STEPPED[index]: (code >> (8 - index)) & 1 for index in range(9)}


# PWL SOURCES

class Wave:
    """Piecewise-linear source built from levels held between edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def hold_to(self, time, level, edge=EDGE):
        last_time, last_level = self.points[-1]
        if time < last_time:
            raise BlockError(f"edge at {time} s before {last_time} s")
        if level == last_level:
            return
        self.points.append((time, last_level))
        self.points.append((time + edge, level))

    def point(self, time, level):
        if time <= self.points[-1][0]:
            raise BlockError(f"point at {time} s is not after {self.points[-1][0]} s")
        self.points.append((time, level))

    def spice(self, name, node, scale="1"):
        body = " ".join(f"{time:.6e} {{{level:.9g}*{scale}}}" for time, level in self.points)
        return f"{name} {node} 0 pwl({body})\n"


# FRONT END

def frontend_schedule():
    """Sources and read times of the front-end transient."""
    controls = {name: Wave(0) for name in ("sample", "start", "stop", "trim_step")}
    bits = {plate: Wave(0) for plate in STEPPED}
    vin = Wave(FRAMES[0][0])
    reads = []  # (name, time)
    frames = []
    pairs = []  # (code, other code)
    previous = VCOM
    time = 0.0

    for index, (level, slope, steps) in enumerate(FRAMES):
        begin = index * FRAME + DELAY
        if begin < time:
            raise BlockError(f"frame {index} starts before the steps of the last one end")
        sampled = begin + 3 * PERIOD
        start_fall = begin + 4 * PERIOD

        # FRAME CONTROLS
        for name in ("sample", "start", "stop"):
            controls[name].hold_to(begin, 1)
        controls["trim_step"].hold_to(begin, 0)
        controls["stop"].hold_to(begin + PERIOD, 0)
        controls["sample"].hold_to(sampled, 0)
        controls["start"].hold_to(start_fall, 0)
        controls["trim_step"].hold_to(begin + 3.45 * PERIOD, 1)

        # BITS
        # The register holds 1 0000 0000 while tracking, then the code of the level from
        # START falling on, as a conversion leaves it for the next frame's kick.
        code = code_of(level)
        for plate in STEPPED:
            bits[plate].hold_to(begin + PERIOD, 1 if plate == "8" else 0)
        for plate, bit in bits_of(code).items():
            bits[plate].hold_to(start_fall, bit)

        # CODE PAIRS
        time = start_fall + CODE_READ + 2 * STEP_DWELL
        for first, other in steps:
            if first != code:
                raise BlockError(f"pair {first}, {other} does not start from code {code}")
            for target in (other, first):
                reads.append((f"before_{len(pairs)}_{target}", time - 1e-9))
                for plate, bit in bits_of(target).items():
                    bits[plate].hold_to(time, bit)
                reads.append((f"after_{len(pairs)}_{target}", time + STEP_DWELL - 2e-9))
                time += STEP_DWELL
            pairs.append((first, other))

        # INPUT
        # Moves to the ramp's start while the plates are on their bits, tracks, and
        # runs on a little past the sampling instant, then holds.
        if index > 0:
            vin.point(begin - 2e-9, level - slope * (sampled - begin + 2e-9))
        if slope:
            vin.point(sampled + RAMP_ON, level + slope * RAMP_ON)
        vin.point(start_fall + 5e-9, vin.points[-1][1])
        if index + 1 < len(FRAMES):
            next_level, next_slope, _ = FRAMES[index + 1]
            vin.point(begin + FRAME - 10e-9, next_level - next_slope * (3 * PERIOD + 2e-9))

        frames.append({"index": index, "level": level, "slope": slope, "previous": previous,
                       "code": code, "sampled": sampled, "start_fall": start_fall})
        reads.append((f"held_{index}", sampled + HELD_READ))
        reads.append((f"code_{index}", start_fall + CODE_READ))
        previous = level

    charge_time = time + STEP_DWELL
    reads.append(("charge_x_before", charge_time - 1e-9))
    reads.append(("charge_x_after", charge_time + 20e-9))
    reads.append(("charge_r_before", charge_time + 29e-9))
    reads.append(("charge_r_after", charge_time + 50e-9))
    stop_time = charge_time + 60e-9
    return controls, bits, vin, reads, frames, pairs, charge_time, stop_time


def frontend_deck(path, includes, fragment):
    controls, bits, vin, reads, frames, pairs, charge_time, stop_time = frontend_schedule()
    with open(path, "w") as deck:
        deck.write("* Gansa model bench: plate weights, sampled weight, tracking lag\n")
        for include in includes:
            deck.write(f".include {include}\n")
        deck.write(f".param tq = {charge_time:.6e}\n")
        deck.write(fragment)
        deck.write("\n* FRAME CONTROLS, BITS AND INPUT, WRITTEN BY THE BENCH\n")
        for name, wave in controls.items():
            deck.write(wave.spice(f"V{name}", name, "vdd"))
        for plate, wave in bits.items():
            deck.write(wave.spice(f"Vb{plate}", f"b{plate}", "vdd"))
        deck.write(vin.spice("Vin", "vin_source"))
        deck.write(tolerance_override("block_reltol"))
        deck.write(".control\nset num_threads=1\n")
        deck.write("save vx refn vref vcom\n")
        deck.write(f"tran 0.1n {stop_time:.6e} 0 {FRONTEND_MAX_STEP:.6e}\n")
        for name, time in reads:
            deck.write(f"meas tran {name}_x find v(vx) at={time:.6e}\n")
            deck.write(f"meas tran {name}_r find v(refn) at={time:.6e}\n")
        deck.write(f"meas tran vref_mean avg v(vref) from={frames[1]['sampled']:.6e} "
                   f"to={stop_time:.6e}\n")
        deck.write(f"meas tran vcom_mean avg v(vcom) from={frames[1]['sampled']:.6e} "
                   f"to={stop_time:.6e}\n")
        deck.write(".endc\n.end\n")
    return frames, pairs


def solve(rows, values):
    """Least squares by the normal equations, for a handful of unknowns."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise BlockError("the lag fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def fit_injection(frames, held):
    """Held difference = c0 + c1 (level - Vcom) + c2 (previous - Vcom), by least squares.
    Returns (c0, c1, c2) and the largest residual."""
    if len(frames) != len(held) or len(frames) < 3:
        raise BlockError(f"{len(held)} held differences for {len(frames)} frames, three at least")
    rows = [[1.0, frame["level"] - VCOM, frame["previous"] - VCOM] for frame in frames]
    coefficients = solve(rows, held)
    residual = max(abs(sum(a * b for a, b in zip(row, coefficients)) - value)
                   for row, value in zip(rows, held))
    return coefficients, residual


def frontend_figures(values, frames, pairs, temperature):
    def node(name):
        try:
            return values[f"{name}_x"], values[f"{name}_r"]
        except KeyError:
            raise BlockError(f"ngspice printed no {name}") from None

    def difference(name):
        vx, refn = node(name)
        return vx - refn

    vref = values["vref_mean"]
    result = {"vref": vref, "vcom": values["vcom_mean"]}

    # PLATE WEIGHTS
    # Each pair, there and back, gives sum(w (b_other - b_first)) = d(vx - refn) / vref.
    # They are read on vx - refn, the comparator's input, because refn follows vx by about
    # 7 % through the preamp's input pair.
    rows, targets = [], []
    for index, (first, other) in enumerate(pairs):
        there = difference(f"after_{index}_{other}") - difference(f"before_{index}_{other}")
        back = difference(f"after_{index}_{first}") - difference(f"before_{index}_{first}")
        change = [bits_of(other)[plate] - bits_of(first)[plate] for plate in STEPPED]
        rows.append(change)
        targets.append((there - back) / 2 / vref)
        result[f"pair_{other}_asymmetry_v"] = there + back
    for plate, weight in zip(STEPPED, solve(rows, targets)):
        result[f"weight_{plate}"] = weight

    # SAMPLED WEIGHT
    # With the bits at each level's code, vx - refn = c + vref sum(w b) - W level.
    flat = [frame for frame in frames[FIRST_RECORDED:] if frame["slope"] == 0]
    rows, targets = [], []
    for frame in flat:
        coded = vref * sum(result[f"weight_{plate}"] * bit
                           for plate, bit in bits_of(frame["code"]).items())
        rows.append([1.0, frame["level"]])
        targets.append(difference(f"code_{frame['index']}") - coded)
    constant, slope = solve(rows, targets)
    sampled = -slope
    result["weight_extra"] = sampled - sum(result[f"weight_{plate}"] for plate in "87654")
    result["sampled_weight"] = sampled
    result["sampled_fit_residual_v"] = max(abs(constant + slope * row[1] - target)
                                           for row, target in zip(rows, targets))

    # CHARGE INJECTION
    # A flat frame's held difference is the injection of the top-plate switches alone. It
    # follows the sampled level and, through the kick that the previous frame's plates leave
    # on Vcom, the previous level, so it is fitted to both.
    references = [difference(f"held_{frame['index']}") for frame in flat]
    injection, residual = fit_injection(flat, references)
    result["injection_v"], result["injection_per_level"], result["injection_per_previous"] = injection
    result["injection_spread_v"] = max(references) - min(references)
    result["injection_fit_residual_v"] = residual

    def injected(frame):
        return sum(a * b for a, b in zip(injection, [1.0, frame["level"] - VCOM,
                                                     frame["previous"] - VCOM]))

    # TRACKING LAG
    # A ramp adds W S lag to the held difference.
    rows, targets = [], []
    for frame in frames[FIRST_RECORDED:]:
        if not frame["slope"]:
            continue
        held = difference(f"held_{frame['index']}") - injected(frame)
        lag = held / (sampled * frame["slope"]) - RAMP_ON
        rows.append([1.0, frame["level"] - VCOM, frame["previous"] - VCOM])
        targets.append(lag)
    lag, per_level, per_previous = solve(rows, targets)
    result["lag_s"] = lag
    result["lag_per_level_s_per_v"] = per_level
    result["lag_per_previous_s_per_v"] = per_previous
    result["lag_fit_residual_s"] = max(
        abs(lag + per_level * row[1] + per_previous * row[2] - target)
        for row, target in zip(rows, targets))

    # SAMPLED NOISE
    charge = CHARGE_CURRENT * (CHARGE_WIDTH + 0.1e-9)
    step_x = values["charge_x_after_x"] - values["charge_x_before_x"]
    step_r = values["charge_r_after_r"] - values["charge_r_before_r"]
    if step_x <= 0 or step_r <= 0:
        raise BlockError(f"charge steps of {step_x} V and {step_r} V are not positive")
    result["cvx_f"] = charge / step_x
    result["crefn_f"] = charge / step_r
    kelvin = temperature + 273.15
    result["sampling_noise_v"] = math.sqrt(BOLTZMANN * kelvin * (1 / result["cvx_f"]
                                                                + 1 / result["crefn_f"]))
    return result


# COMPARATOR

def comparator_control():
    """Control block: threshold by bisection, then decision times and the preamp's noise.

    Vectors belong to the plot of the analysis that made them and vanish with the next
    one, so whatever must outlive a run is kept in control variables.
    """
    lines = ["save v(cmp_q) v(cmp_qb) v(cmp_clk_latch) v(vdd)",
             f"set low = {-FAR}", f"set high = {FAR}", f"alterparam vfirst = {-FAR}"]

    # THRESHOLD
    # qb is high when inp is below the threshold.
    lines += [
        f"repeat {BISECTIONS}",
        "  let middle = ($low + $high)/2",
        "  set middle = \"$&middle\"",
        "  alterparam vdiff = $middle",
        "  reset",
        f"  tran 10p {COMPARATOR_STOP:.6e}",
        "  let half = v(vdd)[0]/2",
        f"  meas tran decided find v(cmp_qb) at={DECISION_READ:.6e}",
        "  if decided > half",
        "    set low = $middle",
        "  else",
        "    set high = $middle",
        "  end",
        "end",
        "let threshold = ($low + $high)/2",
        "set threshold = \"$&threshold\"",
        "echo \"threshold_v = $threshold\"",
    ]

    # DECISION TIMES
    for name, overdrive in (("reference", OVERDRIVE), ("small", SMALL_OVERDRIVE)):
        for sign, label in ((1, "above"), (-1, "below")):
            lines += [
                f"let trial = $threshold + {sign * overdrive}",
                f"let first = $threshold - {sign * FAR}",
                "alterparam vfirst = $&first",
                "alterparam vdiff = $&trial",
                "reset",
                f"tran 10p {COMPARATOR_STOP:.6e}",
                "let half = v(vdd)[0]/2",
                "meas tran strobe when v(cmp_clk_latch)=half fall=2",
                "meas tran flip_q when v(cmp_q)=half cross=1 td=$&strobe",
                "meas tran flip_qb when v(cmp_qb)=half cross=1 td=$&strobe",
                "let delay = max(flip_q, flip_qb) - strobe",
                f"echo \"delay_{name}_{label}_s = $&delay\"",
            ]

    # NOISE
    lines += [
        "alterparam vfirst = 0",
        "alterparam vdiff = $threshold",
        "reset",
        f"noise v(cmp_outp,cmp_outn) Vcdac dec 10 {NOISE_FROM:g} {NOISE_TO:g}",
        "let onoise = onoise_total",
        "echo \"output_noise_v = $&onoise\"",
        "ac lin 1 1e6 1e6",
        "let gain = abs(v(cmp_outp) - v(cmp_outn))",
        "echo \"preamp_gain = $&gain\"",
    ]
    return "\n".join(lines)


def comparator_deck(path, includes, fragment):
    """Its own deck: a reset re-reads the whole circuit, so the front end stays out."""
    with open(path, "w") as deck:
        deck.write("* Gansa model bench: comparator threshold, decision time and noise\n")
        for include in includes:
            deck.write(f".include {include}\n")
        deck.write("Vdd vdd 0 {vdd}\n")
        deck.write(fragment)
        deck.write(tolerance_override("block_reltol"))
        deck.write(".control\nset num_threads=1\n")
        deck.write(comparator_control())
        deck.write("\n.endc\n.end\n")


def comparator_figures(values):
    result = {"block_threshold_v": values["threshold_v"]}
    reference = max(values["delay_reference_above_s"], values["delay_reference_below_s"])
    small = max(values["delay_small_above_s"], values["delay_small_below_s"])
    result["comparator_overdrive_v"] = OVERDRIVE
    result["comparator_delay_s"] = reference
    result["comparator_tau_s"] = max(0.0, (small - reference) / math.log(OVERDRIVE / SMALL_OVERDRIVE))
    if values["preamp_gain"] <= 0:
        raise BlockError(f"preamp gain {values['preamp_gain']} is not positive")
    result["comparator_noise_v"] = values["output_noise_v"] / values["preamp_gain"]
    result["preamp_gain"] = values["preamp_gain"]
    return result


# NGSPICE

def tolerance_override(name="reltol"):
    """A tolerance given to signoff sim by --at, placed after the deck's own as signoff places
    it in a plain deck, so that the accuracy check can rerun a command bench at a tenth of it."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return f".param {name}={float(value):g}\n" if value else ""


def run(deck, log, timeout):
    """ngspice in batch; its warnings go to a file of their own, because written to the
    same file they break the lines of the measures."""
    folder = os.path.dirname(deck)
    errors = log[:-len(".log")] + ".err" if log.endswith(".log") else log + ".err"
    with open(log, "w") as out, open(errors, "w") as err:
        status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=out, stderr=err, timeout=timeout).returncode
    with open(log) as handle:
        text = handle.read()
    with open(errors) as handle:
        failure = FAILURES.search(text) or FAILURES.search(handle.read())
    if status != 0 or failure:
        raise BlockError(f"ngspice failed ({failure.group(0).strip() if failure else status}), "
                         f"see {log}")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name, value in values.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} = {value} in {log}")
    return values
