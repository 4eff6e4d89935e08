#!/usr/bin/env python3
import os
import re
import subprocess
import sys

TOOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools")
sys.path.insert(0, TOOLS)
from gates_spice import logical_lines  # noqa: E402
from model_blocks import tolerance_override  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
FIGURES = ["unit_step_mv", "lsb_section_step_mv", "seam_error_lsb", "cu_ff", "cb_ff"]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(text):
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", text)
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix:
        if suffix[0] not in UNITS:
            raise BenchError(f"unknown suffix in {text!r}")
        value *= UNITS[suffix[0]]
    return value


def cdac_lines(path):
    """Logical lines of the cdac subcircuit, continuations joined."""
    body = None
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "cdac":
            body = [line]
        elif body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(line)
    raise BenchError(f"no cdac subcircuit in {path}")


def capacitances(body):
    """Bridge size and the wiring capacitances of y, read from the netlist."""
    bridge = None
    coupling = 0.0   # y to vx beside the bridge
    to_others = 0.0  # y to every other net
    for line in body[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name.startswith("x") and MIM in [word.lower() for word in words]:
            nodes = words[1:3]
            if set(nodes) == {"y", "vx"}:
                if nodes != ["y", "vx"]:
                    raise BenchError("the bridge's top plate is not y")
                sizes = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
                if bridge is not None:
                    raise BenchError("more than one MIM between y and vx")
                bridge = (number(sizes["w"]), number(sizes["l"]))
        elif name.startswith("c") and len(words) >= 4:
            nodes = words[1:3]
            if "y" not in nodes:
                continue
            value = number(words[3])
            if set(nodes) == {"y", "vx"}:
                coupling += value
            elif nodes[0] != nodes[1]:
                to_others += value
    if bridge is None:
        raise BenchError("no bridge MIM between y and vx in the cdac netlist")
    return bridge, coupling, to_others


def read_figures(status, log):
    """The seam deck's figures from its ngspice log, each a number."""
    with open(log) as handle:
        text = handle.read()
    if status != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise BenchError(f"ngspice failed, see {log}")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}, see {log}")
    return {name: float(values[name]) for name in FIGURES}


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        root = os.getcwd()
        os.makedirs(folder, exist_ok=True)

        (bridge_w, bridge_l), cxy, cpy = capacitances(cdac_lines(netlist))

        # DECK
        deck = os.path.join(folder, "seam.cir")
        with open(deck, "w") as handle:
            handle.write("* Gansa seam of the bridge\n")
            for include in (header, netlist, os.path.join(root, "cells", "dac.spice")):
                handle.write(f".include {os.path.abspath(include)}\n")
            handle.write(f".param bridge_w={bridge_w:g} bridge_l={bridge_l:g}\n")
            with open(os.path.join(root, "benches", "seam.cir")) as fragment:
                text = fragment.read()
            handle.write(text.replace("\n.control\n", "\n" + tolerance_override() + ".control\n", 1))

        # RUN
        log = os.path.join(folder, "seam.log")
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=1200).returncode
        figures = read_figures(status, log)
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"seam bench failed: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"cpy_ff = {cpy * 1e15:.4f}")
    print(f"cxy_ff = {cxy * 1e15:.4f}")
    print(f"bridge_w_um = {bridge_w:g}")
    print(f"bridge_l_um = {bridge_l:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
