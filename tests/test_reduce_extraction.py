"""The reduced extraction: fingers and segments joined, dummies dropped, small coupling decoupled."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import reduce_extraction  # noqa: E402

NETLIST = """\
* cell, extracted by Magic
.subckt cell a b out vka vss
X0 out a n1 vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=4u pre_layout=0
X1 n1 a out vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=1u l=4u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=4u pre_layout=0
X3 n1 b vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=4u pre_layout=0
X4 a s1 vss rhigh l=10u w=0.5u b=0
X5 s1 s2 vss rhigh l=10u w=0.5u b=0
X6 s2 b vss rhigh l=10u w=0.5u b=0
X7 vss d1 vss rhigh l=10u w=0.5u b=0
X8 d1 vss vss rhigh l=10u w=0.5u b=0
C0 s1 vss 4e-15
C1 a out 0.5e-15
C2 s1 s2 6e-15
C3 a out 2e-15
C4 out vka 0.2e-15
Rfloat0 n9 0 1e15
.ends cell
"""


class Reduce(unittest.TestCase):
    def setUp(self):
        self.out = reduce_extraction.reduce(NETLIST.splitlines())
        self.devices = [line for line in self.out if line.startswith("X")]

    def test_fingers_joined_with_flipped_areas(self):
        pair = [line for line in self.devices if " a " in line and "sg13" in line]
        self.assertEqual(len(pair), 1)
        self.assertIn("w=2e-06", pair[0])
        self.assertIn("ng=2", pair[0])
        # X1 has drain and source the other way round, so its as adds to the drain
        self.assertIn("ad=6e-12", pair[0])
        self.assertIn("as=5e-12", pair[0])

    def test_dummy_dropped_other_device_kept(self):
        self.assertFalse(any(line.startswith("X2 ") for line in self.devices))
        self.assertTrue(any(line.startswith("X3 ") for line in self.devices))

    def test_chain_joined_with_contact_length(self):
        chain = [line for line in self.devices if "rhigh" in line]
        self.assertEqual(len(chain), 1)
        length = 30e-6 + 2 * reduce_extraction.contact_length(0.5e-6)
        self.assertIn(f"l={length:.6g}", chain[0])
        self.assertTrue(chain[0].split()[1:3] in (["a", "b"], ["b", "a"]))

    def test_capacitors_moved_and_decoupled(self):
        caps = [line for line in self.out if line.startswith("C")]
        self.assertIn("C0l a vss 2e-15", caps)
        self.assertIn("C0r b vss 2e-15", caps)
        self.assertIn("C1a a vss 0.5e-15", caps)
        self.assertIn("C1b out vss 0.5e-15", caps)
        # at least 1 fF, or on a supply port: kept as coupling
        self.assertIn("C3 a out 2e-15", caps)
        self.assertIn("C4 out vka 0.2e-15", caps)
        # kept coupling between two dropped nets of one chain: a quarter to each pair of ends,
        # and the quarters from one end to itself left out
        self.assertIn("C2lr a b 1.5e-15", caps)
        self.assertIn("C2rl b a 1.5e-15", caps)
        self.assertIn("Rfloat0 n9 0 1e15", self.out)

    def test_no_capacitor_left_on_a_dropped_net(self):
        nets = {word for line in self.out if line.startswith("C") for word in line.split()[1:3]}
        self.assertFalse(nets & {"s1", "s2", "d1"})
        total = sum(float(line.split()[3]) for line in self.out if line.startswith("C"))
        self.assertAlmostEqual(total, 4e-15 + 1e-15 + 3e-15 + 2e-15 + 0.2e-15)

    def test_no_ground_port_fails(self):
        with self.assertRaises(ValueError):
            reduce_extraction.reduce([".subckt cell a b", "C0 a b 1f", ".ends"])


if __name__ == "__main__":
    unittest.main()
