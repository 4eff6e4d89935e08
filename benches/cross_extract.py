#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from gates_spice import logical_lines  # noqa: E402
from seam import MIM, BenchError, capacitances, cdac_lines, number, read_figures  # noqa: E402

SEAM_LIMIT = 0.25  # bridge_seam row, LSB either side
Y_NETS = ["p3", "p2", "p1", "p0", "vss", "track"]
VX_NETS = ["p8", "p7", "p6", "p5", "p4", "px", "vss"]
UNITS = {"p8": 16, "p7": 8, "p6": 4, "p5": 2, "p4": 1, "px": 1, "p3": 8, "p2": 4, "p1": 2, "p0": 1}
SHOWN = 0.05e-15  # smallest further pair of vx or y that the table lists


# KLAYOUT-PEX NETLIST
# The cdac written here holds the kit's devices as KLayout's LVS found them (MIM units,
# bridge, dummies, switches, samplers and the y switch, with the sizes and junction areas
# of the layout) and every coupling capacitance of the 2.5D engine, which leaves the
# inside of each MIM to the kit's model. Its plate nets have no labels, so each takes its
# name from the gate of its ground switch (low3 drives p3). The engine's substrate is a
# port of its own, joined here to vss because the taps tie it there, as Magic does.
def kpex_cdac(source, target, ports):
    lines = [line for line in logical_lines(source) if line.strip() and not line.startswith("*")]
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt cdac ")]
    if len(starts) != 1:
        raise BenchError(f"no single cdac subcircuit in {source}")
    body = lines[starts[0] + 1:]
    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"the cdac subcircuit in {source} has no end")
    body = body[:ends[0]]

    header = lines[starts[0]].split()[2:]
    substrate = [port for port in header if port not in ports]
    if header[:len(ports)] != ports or len(substrate) != 1:
        raise BenchError(f"the ports of {source} are not the schematic's and one substrate")
    names = {substrate[0]: "vss"}

    # PLATE NAMES
    for line in body:
        words = line.split()
        if words[0].lower().startswith("x") and "fet" in line and len(words) > 5:
            match = re.fullmatch(r"low(\w+)", words[2])
            if match:
                drains = [node for node in (words[1], words[3]) if node != "vss"]
                if len(drains) != 1:
                    raise BenchError(f"cannot tell the plate of {words[0]}")
                names[drains[0]] = "p" + match.group(1)
    if len(set(names.values())) != len(names):
        raise BenchError("two nets took one plate's name")

    # REWRITE
    out = [
        "* cdac, extracted by KLayout-PEX (2.5D, coupled capacitance, MIMs to the kit's model)",
        ".subckt cdac " + " ".join(ports),
    ]
    for line in body:
        words = line.split()
        element = words[0].replace("$", "")
        if element[0].lower() == "c":
            nodes = [names.get(node, node) for node in words[1:3]]
            if nodes[0] == nodes[1]:
                continue
            rest = words[3:]
        elif element[0].lower() == "x":
            model = max(index for index, word in enumerate(words) if "=" not in word)
            nodes = [names.get(node, node) for node in words[1:model]]
            rest = words[model:]
        else:
            raise BenchError(f"unexpected element in {source}: {line}")
        unnamed = [node for node in nodes if node not in ports and node not in names.values()]
        if unnamed:
            raise BenchError(f"net {unnamed[0]} of {words[0]} has no name")
        out.append(" ".join([element] + nodes + rest))
    out.append(".ends")
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")


# CAPACITANCES
def wiring(body):
    """Coupling capacitance of every pair of nets, in F, keyed by the sorted pair."""
    pairs = {}
    for line in body[1:]:
        words = line.split()
        if words and words[0].lower().startswith("c") and len(words) >= 4:
            pair = tuple(sorted(words[1:3]))
            if pair[0] != pair[1]:
                pairs[pair] = pairs.get(pair, 0.0) + number(words[3])
    return pairs


def mims(body):
    """MIM devices by top and bottom plate, with the area of each."""
    devices = {}
    for line in body[1:]:
        words = line.split()
        if words and words[0].lower().startswith("x") and MIM in words:
            sizes = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
            area = number(sizes["w"]) * number(sizes["l"])
            devices.setdefault(tuple(words[1:3]), []).append(round(area, 4))
    return {pair: sorted(areas) for pair, areas in devices.items()}


def between(pairs, net, other):
    return pairs.get(tuple(sorted((net, other))), 0.0)


def table_rows(extractions):
    rows = []
    for net, others in (("y", Y_NETS), ("vx", VX_NETS)):
        listed = set(others) | {"y", "vx"}
        for pairs in extractions:
            for pair, value in pairs.items():
                if net in pair and value >= SHOWN:
                    listed.add(pair[1] if pair[0] == net else pair[0])
        for other in others + sorted(listed - set(others) - {"y", "vx"}):
            values = [between(pairs, net, other) for pairs in extractions]
            rows.append((f"{net} to {other}", values))
            if other in UNITS:
                rows.append(("  per unit", [value / UNITS[other] for value in values]))
    rows.append(("Cxy (y to vx)", [between(pairs, "y", "vx") for pairs in extractions]))
    rows.append(("Cpy (y to all but vx)",
                 [sum(value for pair, value in pairs.items() if "y" in pair and "vx" not in pair)
                  for pairs in extractions]))
    rows.append(("vx to all but y",
                 [sum(value for pair, value in pairs.items() if "vx" in pair and "y" not in pair)
                  for pairs in extractions]))
    return rows


# SEAM DECKS
def seam_deck(folder, header, cells, fragment, bridge, reltol):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "seam.cir")
    with open(deck, "w") as handle:
        handle.write("* Gansa seam of the bridge, second extraction check\n")
        for include in (header, cells, os.path.join(ROOT, "cells", "dac.spice")):
            handle.write(f".include {os.path.abspath(include)}\n")
        handle.write(f".param bridge_w={bridge[0]:g} bridge_l={bridge[1]:g}\n")
        handle.write(fragment.replace("\n.control\n", f"\n.param reltol={reltol:g}\n.control\n", 1))
    return deck


def simulate(decks, spiceinit, timeout=1200):
    """Both decks at once, two ngspice processes, each in its own folder."""
    jobs = {}
    try:
        for name, deck in decks.items():
            folder = os.path.dirname(deck)
            shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
            log = open(os.path.join(folder, "seam.log"), "w")
            jobs[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT), log)
        return {name: read_figures(process.wait(timeout=timeout), log.name)
                for name, (process, log) in jobs.items()}
    finally:
        for process, log in jobs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()


def seam_bench(folder):
    """The seam bench itself on Magic's extraction, for its figure, header and cells."""
    command = ["signoff", "sim", "signoff/gansa.toml", "seam", "--corner", "tt", "--out", folder]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200)
    with open(os.path.join(folder + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    match = re.search(r"seam_error_lsb=([-+0-9.eE]+)", result.stdout)
    if result.returncode != 0 or not match:
        raise BenchError(f"the seam bench failed, see {folder}.log")
    return float(match.group(1)), os.path.join(folder, "spec", "seam", "tt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("magic", help="Magic's cdac netlist, from signoff extract")
    parser.add_argument("kpex", help="KLayout-PEX's 2.5D netlist of cdac")
    parser.add_argument("--out", default="build/cross_extract")
    options = parser.parse_args()
    out = os.path.abspath(options.out)

    try:
        # SEAM BENCH ON MAGIC
        bench_seam, run = seam_bench(os.path.join(out, "seam_bench"))
        header = os.path.join(run, "header.spice")
        cells = logical_lines(os.path.join(run, "cells.spice"))
        spiceinit = os.path.join(out, "seam_bench", "spice", ".spiceinit")
        magic = cdac_lines(os.path.join(run, "cells.spice"))
        if magic != cdac_lines(options.magic):
            raise BenchError(f"the seam bench simulated another cdac than {options.magic}")

        # JOINED KLAYOUT-PEX NETLIST
        ports = cdac_lines(os.path.join(ROOT, "cells", "cdac.spice"))[0].split()[2:]
        kpex_netlist = os.path.join(out, "cdac_kpex.spice")
        kpex_cdac(options.kpex, kpex_netlist, ports)
        kpex = cdac_lines(kpex_netlist)
        first = next(index for index, line in enumerate(cells) if line.split()[:2] == [".subckt", "cdac"])
        last = next(index for index in range(first, len(cells)) if cells[index].lower().startswith(".ends"))
        kpex_cells = os.path.join(out, "cells_kpex.spice")
        with open(kpex_cells, "w") as handle:
            handle.write("\n".join(cells[:first] + kpex + [".ends"] + cells[last + 1:]) + "\n")

        if mims(magic) != mims(kpex):
            raise BenchError("the two extractions hold different MIM devices")

        # SEAM AT THE DECK'S TOLERANCE AND A TENTH OF IT
        with open(os.path.join(ROOT, "benches", "seam.cir")) as handle:
            fragment = handle.read()
        tolerance = re.search(r"^\.param reltol\s*=\s*(\S+)", fragment, re.M)
        if not tolerance or "reltol={reltol}" not in fragment or fragment.count("\n.control\n") != 1:
            raise BenchError("benches/seam.cir sets no reltol that a later .param can override")
        reltol = number(tolerance.group(1))
        sources = {"Magic": (magic, os.path.join(run, "cells.spice")), "KLayout-PEX": (kpex, kpex_cells)}
        seams = {}
        for tenth in (False, True):
            value = reltol / 10 if tenth else reltol
            decks = {}
            for name, (body, netlist) in sources.items():
                folder = os.path.join(out, name.lower().replace("-", ""), f"reltol_{value:g}")
                decks[name] = seam_deck(folder, header, netlist, fragment, capacitances(body)[0], value)
            for name, result in simulate(decks, spiceinit).items():
                seams[name, tenth] = result

        if abs(seams["Magic", False]["seam_error_lsb"] - bench_seam) > 1e-5:
            raise BenchError(f"the Magic deck gave {seams['Magic', False]['seam_error_lsb']:.5f} LSB, "
                             f"the seam bench {bench_seam:.5f} LSB")
    except (BenchError, OSError, ValueError, StopIteration, subprocess.TimeoutExpired) as error:
        print(f"cross extraction failed: {error}", file=sys.stderr)
        return 1

    # TABLE
    names = list(sources)
    pairs = [wiring(sources[name][0]) for name in names]
    wirings = table_rows(pairs)
    rows = [(label, [f"{value * 1e15:.3f}" for value in values]) for label, values in wirings]
    cxy = dict(wirings)["Cxy (y to vx)"]
    cpy = dict(wirings)["Cpy (y to all but vx)"]
    cb = [seams[name, False]["cb_ff"] for name in names]
    cu = [seams[name, False]["cu_ff"] for name in names]
    rows.append(("Cb, kit model", [f"{value:.3f}" for value in cb]))
    rows.append(("Cb + Cxy", [f"{cb[index] + cxy[index] * 1e15:.3f}" for index in range(2)]))
    rows.append(("(16 Cu + Cpy) / 15",
                 [f"{(16 * cu[index] + cpy[index] * 1e15) / 15:.3f}" for index in range(2)]))
    rows.append(("bridge MIM W x L (um)",
                 [f"{w:g} x {l:g}" for w, l in (capacitances(sources[name][0])[0] for name in names)]))
    rows.append(("", ["", ""]))
    for tenth in (False, True):
        value = reltol / 10 if tenth else reltol
        rows.append((f"seam error (LSB), reltol {value:g}",
                     [f"{seams[name, tenth]['seam_error_lsb']:+.4f}" for name in names]))
    difference = seams[names[1], False]["seam_error_lsb"] - seams[names[0], False]["seam_error_lsb"]
    rows.append(("seam error, KLayout-PEX less Magic", ["", f"{difference:+.4f}"]))

    width = max(len(label) for label, _ in rows)
    lines = [f"{'capacitance (fF), tt':<{width}}  {names[0]:>11}  {names[1]:>11}"]
    lines += [f"{label:<{width}}  {values[0]:>11}  {values[1]:>11}".rstrip() for label, values in rows]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(out, "table.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")

    # TOLERANCE CHECK
    status = 0
    for name in names:
        shift = abs(seams[name, True]["seam_error_lsb"] - seams[name, False]["seam_error_lsb"])
        margin = SEAM_LIMIT - abs(seams[name, False]["seam_error_lsb"])
        print(f"{name}: reltol {reltol / 10:g} moves the seam by {shift:.5f} LSB, "
              f"a tenth of its margin is {margin / 10:.4f} LSB")
        if shift >= margin / 10:
            print(f"cross extraction failed: the seam of {name} has not converged", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
