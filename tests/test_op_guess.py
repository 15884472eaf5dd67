"""The generated operating-point guess: its parser, and that it names the netlist's nodes."""

import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import op_guess  # noqa: E402


class GuessLines(unittest.TestCase):
    DUMP = (
        "xdut.xref.nbias = 5.6e-01\n"
        "xdut.xpg1.x = 7.6567130443e-01\n"
        "vsup#branch = -1.0e-05\n"
        "vout_1v0 = 1.0\n"
        "xdut.xls1.b = 2.4999858577e+00\n"
        "pg_1v0 = 1.2\n"
        "n.xdut.xldo1.xota.xmn1.nsg13_hv_nmos#di = 8.1e-13\n"
        "vin = 2.5\n"
    )

    def test_nodes_only(self):
        lines = op_guess.guess_lines(self.DUMP)
        self.assertEqual(lines, [".nodeset v(pg_1v0)=1.2", ".nodeset v(vin)=2.5",
                                 ".nodeset v(vout_1v0)=1",
                                 ".nodeset v(xdut.xls1.b)=2.499986",
                                 ".nodeset v(xdut.xpg1.x)=0.7656713",
                                 ".nodeset v(xdut.xref.nbias)=0.56"])

    def test_empty_dump_fails(self):
        with self.assertRaises(RuntimeError):
            op_guess.guess_lines("vsup#branch = -1.0e-05\n")


class Committed(unittest.TestCase):
    def test_names_the_netlist_nodes(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "op_guess.py"),
                                 "--check"], capture_output=True, text=True, check=False)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
