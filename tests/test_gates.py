import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import gates_spice  # noqa: E402

SPEF = os.path.join(ROOT, "tests", "cases", "routed_wires_spef.txt")
ORDERS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def inverter(source, sink):
    return {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [source], "Y": [sink]}}


def module():
    """Four inverters in a chain from a bus bit to the code[3] port."""
    return {"modules": {"gansa_logic": {
        "ports": {"comp": {"bits": [2]}, "code": {"bits": [10, 11, 12, 13]}},
        "netnames": {"_000_": {"bits": [3]}, "\\frame.count": {"bits": [4, 5]},
                     "sar.mode[0].shifted": {"bits": [6]}, "code": {"bits": [10, 11, 12, 13]},
                     "comp": {"bits": [2]}},
        "cells": {"a": inverter(2, 3), "b": inverter(3, 5), "c": inverter(5, 6),
                  "d": inverter(6, 13)}}}}


class RoutedWires(unittest.TestCase):
    def convert(self, wires):
        return gates_spice.convert(module(), "gansa_logic", ORDERS, "routed",
                                   ["comp", "code0", "code1", "code2", "code3"], wires)

    def capacitors(self, text):
        return {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
                if line.startswith("Cwire")}

    def test_each_net_gets_its_total(self):
        found = self.capacitors(self.convert(gates_spice.read_spef(SPEF)))
        self.assertEqual(found, {"n3": 2e-15, "n5": 0.5e-15, "n6": 10e-15, "code3": 4e-15})

    def test_without_spef_no_capacitor(self):
        self.assertEqual(self.capacitors(self.convert(None)), {})

    def test_unknown_net_fails(self):
        with self.assertRaises(ValueError):
            self.convert({"frame.count[7]": 1e-15})

    def test_femtofarad_unit(self):
        with open(SPEF) as handle:
            text = handle.read().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(text)
        try:
            self.assertAlmostEqual(gates_spice.read_spef(handle.name)["_000_"], 2e-18)
        finally:
            os.unlink(handle.name)

    def test_garbled_spef_fails(self):
        for old, new in (("*C_UNIT 1 PF\n", ""), ('"PIN_CAP NONE"', '"PIN_CAP C"'),
                         ("*D_NET", "*X_NET")):
            with open(SPEF) as handle:
                text = handle.read().replace(old, new)
            with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
                handle.write(text)
            try:
                with self.assertRaises(ValueError, msg=old):
                    gates_spice.read_spef(handle.name)
            finally:
                os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
