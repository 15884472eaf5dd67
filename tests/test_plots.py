import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import netlists  # noqa: E402
import plot_datasheet  # noqa: E402
from benchrun import BenchError  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

MACRO = """\
[library]
cells = ["ref", "ota", "div"]
schematic = "netlist/{cell}.sp"
"""
LAYOUT = """\
[library]
cells = [%s]
layout = "build/layout/{cell}.gds"
"""


class LeafNetlists(unittest.TestCase):
    def project(self, folder, drawn, extracted):
        os.makedirs(os.path.join(folder, "signoff"))
        os.makedirs(os.path.join(folder, "build", "extracted"))
        with open(os.path.join(folder, "signoff", "witra.toml"), "w") as handle:
            handle.write(MACRO)
        with open(os.path.join(folder, "signoff", "core.toml"), "w") as handle:
            handle.write(LAYOUT % ", ".join(f'"{cell}"' for cell in drawn))
        for cell in extracted:
            with open(os.path.join(folder, netlists.EXTRACTED.format(cell=cell)), "w") as handle:
                handle.write(f".subckt {cell} a b\n.ends\n")

    def leaves(self, drawn, extracted):
        with tempfile.TemporaryDirectory() as folder:
            self.project(folder, drawn, extracted)
            with mock.patch.object(netlists, "ROOT", folder):
                return netlists.leaf_netlists()

    def test_drawn_cell_from_its_extraction(self):
        leaves = self.leaves(["div"], ["div"])
        self.assertEqual(leaves, [
            ("ref", "netlist/ref.sp", "schematic"),
            ("ota", "netlist/ota.sp", "schematic"),
            ("div", "build/extracted/div.reduced.spice", "extracted"),
        ])

    def test_extraction_of_an_undrawn_cell_is_not_used(self):
        leaves = self.leaves([], ["ota"])
        self.assertEqual([kind for _, _, kind in leaves], ["schematic"] * 3)

    def test_missing_extraction_fails(self):
        with self.assertRaisesRegex(BenchError, "ota is drawn"):
            self.leaves(["div", "ota"], ["div"])


class Describe(unittest.TestCase):
    def leaves(self, kinds):
        return [(f"cell{index}", "", kind) for index, kind in enumerate(kinds)]

    def test_known_answers(self):
        describe = netlists.describe
        self.assertEqual(describe(self.leaves(["schematic", "schematic"])), "schematic")
        self.assertEqual(describe(self.leaves(["extracted", "extracted"])), "extracted")
        self.assertEqual(describe(self.leaves(["schematic", "extracted"])),
                         "extracted cell1, schematic otherwise")
        self.assertEqual(describe(self.leaves(["extracted", "schematic", "extracted"])),
                         "extracted cell0 and cell2, schematic otherwise")
        self.assertEqual(describe(self.leaves(["extracted"] * 3 + ["schematic"])),
                         "extracted cell0, cell1 and cell2, schematic otherwise")


class ReadTable(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "waves.txt")
            with open(path, "w") as handle:
                handle.write(text)
            return plot_datasheet.read_table(path)

    def test_known_columns(self):
        table = self.read(" time  v(out) \n 0.0 1.5\n 1e-6 -2e-3\n")
        self.assertEqual(list(table), ["time", "v(out)"])
        self.assertEqual(list(table["time"]), [0.0, 1e-6])
        self.assertEqual(list(table["v(out)"]), [1.5, -2e-3])

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(BenchError, "not written"):
            plot_datasheet.read_table(os.path.join(ROOT, "build", "plots", "no-such-file.txt"))

    def test_names_alone_fail(self):
        with self.assertRaisesRegex(BenchError, "no data"):
            self.read(" time v(out)\n")

    def test_ragged_rows_fail(self):
        with self.assertRaises(BenchError):
            self.read(" time v(out)\n 0 1\n 1 2 3\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(BenchError):
            self.read(" time v(out)\n 0 1\n 1 nan\n")
        with self.assertRaises(BenchError):
            self.read(" time v(out)\n 0 1\n 1 failed\n")


class Printed(unittest.TestCase):
    def test_bench_figures_beside_meas_lines(self):
        log = ("vbefore             =  9.881175e-01 from=  1.000000e-05 to=  2.000200e-05\n"
               "pm_deg = 67.5\npm_deg = 71.5\n")
        self.assertEqual(plot_datasheet.printed(log, ("pm_deg", "ugf_hz")),
                         {"pm_deg": [67.5, 71.5], "ugf_hz": []})


class FailedPlot(unittest.TestCase):
    """A plot whose simulation fails leaves no image and fails the run."""

    def test_no_image_and_exit_1(self):
        def broken(leaves, corners):
            raise BenchError("ngspice run step failed")

        leaves = [("div", "netlist/div.sp", "schematic")]
        with tempfile.TemporaryDirectory() as folder:
            stale = os.path.join(folder, "step_1v0.png")
            with open(stale, "w") as handle:
                handle.write("old")
            plots = dict(plot_datasheet.PLOTS, step=(broken, None, "step_1v0"))
            with mock.patch.object(plot_datasheet, "IMAGES", folder), \
                    mock.patch.object(plot_datasheet, "PLOTS", plots), \
                    mock.patch.object(plot_datasheet, "leaf_netlists", return_value=leaves), \
                    contextlib.redirect_stdout(io.StringIO()), \
                    contextlib.redirect_stderr(io.StringIO()) as errors:
                status = plot_datasheet.main(["plot_datasheet.py", "step", "--corners", "tt"])
            self.assertEqual(status, 1)
            self.assertFalse(os.path.exists(stale))
            self.assertIn("ngspice run step failed", errors.getvalue())


def deck_parts(path):
    """Circuit lines and control lines of a deck, without its title, comments and blank lines."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()[1:]
    circuit, control, inside = [], [], False
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text == ".control":
            inside = True
        elif text == ".endc":
            inside = False
        elif inside:
            control.append(text)
        else:
            circuit.append(text)
    return circuit, control


WAVEFORM_LINE = re.compile(r"^(wrdata |set wr_singlescale$|set wr_vecnames$|save all @)")


class PlotDeckCopies(unittest.TestCase):
    """Each plot deck simulates the circuit of the bench that it copies."""

    def test_same_circuit(self):
        for plot, bench in (("step", "step"), ("ac_1v0", "ac_1v0"), ("ac_0v5", "ac_0v5"),
                            ("line", "line"), ("wake", "cycle"), ("ref_temp", "ref_trim")):
            with self.subTest(plot=plot):
                self.assertEqual(deck_parts(f"benches/plots/{plot}.sp")[0],
                                 deck_parts(f"benches/{bench}.sp")[0])

    def test_same_analyses_with_waveforms_added(self):
        for bench in ("step", "ac_1v0", "ac_0v5", "line"):
            with self.subTest(bench=bench):
                copied = [line for line in deck_parts(f"benches/plots/{bench}.sp")[1]
                          if not WAVEFORM_LINE.match(line)]
                self.assertEqual(copied, deck_parts(f"benches/{bench}.sp")[1])

    def test_wake_steps_as_the_cycle(self):
        wake = deck_parts("benches/plots/wake.sp")[1]
        cycle = deck_parts("benches/cycle.sp")[1]
        self.assertEqual(wake[:2], cycle[:2])
        self.assertEqual(wake[2].split()[:2], cycle[2].split()[:2])


if __name__ == "__main__":
    unittest.main()
