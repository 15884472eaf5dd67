"""Coupling capacitors of an extraction decoupled to vss."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import decouple_caps  # noqa: E402

NETLIST = """\
* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss rhigh l=10u w=0.5u b=0
C0 a b 1e-15
C1 a vss 2e-15
C2 VSS b 3e-15
.ends cell
"""


class Decouple(unittest.TestCase):
    def test_coupling_split_grounded_kept(self):
        out, decoupled = decouple_caps.decouple(NETLIST.splitlines())
        self.assertEqual(decoupled, 1)
        self.assertEqual(out, [
            "* cell, extracted by Magic",
            ".subckt cell a b vss",
            "X0 a b vss rhigh l=10u w=0.5u b=0",
            "C0a a vss 1e-15",
            "C0b b vss 1e-15",
            "C1 a vss 2e-15",
            "C2 VSS b 3e-15",
            ".ends cell",
        ])

    def test_no_ground_port_fails(self):
        with self.assertRaisesRegex(ValueError, "no vss port"):
            decouple_caps.decouple([".subckt cell a b", "C0 a b 1f", ".ends"])

    def test_no_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            decouple_caps.decouple(["C0 a b 1f"])


if __name__ == "__main__":
    unittest.main()
