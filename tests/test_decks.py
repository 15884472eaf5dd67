import cmath
import glob
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FIGURE = re.compile(r"^node_v\s*=\s*[-+0-9.]", re.MULTILINE)


class OperatingPointFallback(unittest.TestCase):
    def test_nonconvergent_deck_gives_no_figure(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice missing")
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "nonconvergent.sp")
            shutil.copy(os.path.join(ROOT, "tests", "cases", "nonconvergent.sp"), deck)
            result = subprocess.run(
                ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                timeout=300, check=False,
            )
        log = result.stdout + result.stderr
        self.assertIn("operating point could not be simulated", log)
        self.assertNotIn("Transient op", log)
        self.assertIsNone(FIGURE.search(log))


def margin_lines(deck):
    """The LOOP MARGIN lines of an ac bench, up to the next section label."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        lines = handle.read().splitlines()
    start = next(k for k, line in enumerate(lines) if line.strip() == "* LOOP MARGIN")
    end = next(
        k for k in range(start + 1, len(lines)) if re.match(r"^\s*\* [A-Z][A-Z ]+$", lines[k])
    )
    return lines[start:end]


def analytic_margin(gain, poles):
    """Crossover and margin of gain / prod(1 + j f / p), by bisection on the magnitude."""
    def loop(frequency):
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        return value

    low, high = 1e-3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    phase = sum(-math.degrees(math.atan(low / pole)) for pole in poles)
    return low, 180 + phase


class LoopMargin(unittest.TestCase):
    """The margin lines of benches/ac_1v0.sp spliced into a loop of known poles."""

    def run_case(self, gain, sign, pole2, pole3):
        if shutil.which("ngspice") is None:
            self.fail("ngspice missing")
        with open(os.path.join(ROOT, "tests", "cases", "loop_margin.sp")) as handle:
            template = handle.read()
        self.assertIn("  * LOOP MARGIN BLOCK", template)
        deck = template.replace("  * LOOP MARGIN BLOCK", "\n".join(margin_lines("ac_1v0.sp")))
        deck = re.sub(
            r"^\.param .*$",
            f".param gain={gain} sign={sign} pole2={pole2} pole3={pole3}",
            deck, count=1, flags=re.MULTILINE,
        )
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "loop_margin.sp")
            with open(path, "w") as handle:
                handle.write(deck)
            result = subprocess.run(
                ["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                timeout=300, check=False,
            )
        log = result.stdout + result.stderr
        figures = dict(re.findall(r"^(pm_deg|ugf_hz) = (\S+)$", log, re.MULTILINE))
        return result.returncode, log, {name: float(value) for name, value in figures.items()}

    def test_both_benches_share_the_lines(self):
        self.assertEqual(margin_lines("ac_1v0.sp"), margin_lines("ac_0v5.sp"))

    def test_stable_loop(self):
        code, log, figures = self.run_case(1000, -1, 1e3, 1e12)
        ugf, pm = analytic_margin(1000, [1, 1e3, 1e12])
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(figures["ugf_hz"] / ugf, 1, delta=0.01)
        self.assertAlmostEqual(figures["pm_deg"], pm, delta=0.3)

    def test_unstable_loop_prints_a_negative_margin(self):
        code, log, figures = self.run_case(1e5, -1, 1e3, 1e3)
        ugf, pm = analytic_margin(1e5, [1, 1e3, 1e3])
        self.assertLess(pm, -60)
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(figures["pm_deg"], pm, delta=0.5)

    def test_positive_feedback_fails(self):
        code, log, figures = self.run_case(1000, 1, 1e3, 1e12)
        self.assertNotEqual(code, 0)
        self.assertIn("not near 0", log)
        self.assertNotIn("pm_deg", figures)

    def test_loop_without_crossover_fails(self):
        code, log, figures = self.run_case(0.5, -1, 1e3, 1e12)
        self.assertNotEqual(code, 0)
        self.assertNotIn("pm_deg", figures)


def subckt_lines(text, name):
    """Element lines of one subcircuit, without comments and blank lines."""
    lines = [line.strip() for line in text.splitlines()]
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return [line for line in lines[start:end] if line and not line.startswith("*")]


class OpenLoopCopies(unittest.TestCase):
    """The ac benches carry their own copy of one rail's parent cell with the loop opened;
    it must differ from the netlist only at the OTA input, at the soft start's clamp gate, which
    hangs from the same input, and by the injection source that breaks the loop."""

    def check(self, deck, cell, feedback):
        with open(os.path.join(ROOT, "netlist", f"{cell}.sp")) as handle:
            drawn = subckt_lines(handle.read(), cell)
        with open(os.path.join(ROOT, "benches", deck)) as handle:
            opened = subckt_lines(handle.read(), cell)
        expected = [
            re.sub(r"^(xss \S+ \S+ \S+ \S+) \S+ ", r"\1 loop_in ",
                   re.sub(r"^(xota \S+ \S+) \S+ ", r"\1 loop_in ", line))
            for line in drawn
        ] + [f"vinj loop_in {feedback} dc 0 ac 1"]
        self.assertEqual(opened, expected)

    def test_1v0(self):
        self.check("ac_1v0.sp", "ldo_1v0", "vfb")

    def test_0v5(self):
        self.check("ac_0v5.sp", "ldo_0v5", "vout")


class IncludedControl(unittest.TestCase):
    # ngspice drops 'alter x dc = $&v' inside an included file, where 'dc=$&v' works
    def test_no_spaced_assignment_from_vectors(self):
        files = glob.glob(os.path.join(ROOT, "benches", "*.ctl"))
        files += glob.glob(os.path.join(ROOT, "benches", "*.inc"))
        self.assertTrue(files)
        for path in files:
            with open(path) as handle:
                for number, line in enumerate(handle, 1):
                    with self.subTest(file=os.path.basename(path), line=number):
                        self.assertIsNone(re.search(r"\balter(param)?\b.*\s=\s*\$&", line))


class TrimSearch(unittest.TestCase):
    """benches/trim_search.ctl on a rail of base x law^(code - 8), whose nearest code is known."""

    def run_case(self, base, law, alive=1):
        if shutil.which("ngspice") is None:
            self.fail("ngspice missing")
        with open(os.path.join(ROOT, "tests", "cases", "trim_search.sp")) as handle:
            template = handle.read()
        deck, count = re.subn(r"base=1\.0 law=1\.0158 alive=1$", f"base={base} law={law} alive={alive}",
                              template, count=1, flags=re.MULTILINE)
        self.assertEqual(count, 1)
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(ROOT, "benches", "trim_search.ctl"), folder)
            path = os.path.join(folder, "trim_search.sp")
            with open(path, "w") as handle:
                handle.write(deck)
            result = subprocess.run(
                ["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                timeout=300, check=False,
            )
        log = result.stdout + result.stderr
        figures = dict(re.findall(r"^(trim_code|trim_err_pct) = (\S+)$", log, re.MULTILINE))
        return result.returncode, log, {name: float(value) for name, value in figures.items()}

    @staticmethod
    def nearest(base, law):
        return min(range(16), key=lambda code: abs(base * law ** (code - 8) - 1.0))

    def check(self, base, law):
        code, log, figures = self.run_case(base, law)
        self.assertEqual(code, 0, log[-2000:])
        expected = self.nearest(base, law)
        self.assertEqual(figures["trim_code"], expected)
        error = abs(base * law ** (expected - 8) - 1.0) * 100
        self.assertAlmostEqual(figures["trim_err_pct"], error, delta=1e-3)
        return expected

    def test_typical_part_stays_on_code_8(self):
        self.assertEqual(self.check(1.0, 1.0158), 8)

    def test_inside_the_range_both_ways(self):
        self.assertEqual(self.check(0.95, 1.0158), 11)
        self.assertEqual(self.check(1.06, 1.0158), 4)

    def test_jump_past_the_top_ends_on_code_15(self):
        self.assertEqual(self.check(0.853, 1.0158), 15)

    def test_jump_past_the_bottom_ends_on_code_0(self):
        self.assertEqual(self.check(1.168, 1.0158), 0)

    def test_steeper_step_than_estimated_walks_to_the_nearest(self):
        self.assertEqual(self.check(0.9, 1.02), 13)
        self.assertEqual(self.check(1.1, 1.02), 3)

    def test_dead_reference_fails(self):
        code, log, figures = self.run_case(1.0, 1.0158, alive=0)
        self.assertNotEqual(code, 0)
        self.assertIn("reference dead", log)
        self.assertNotIn("trim_code", figures)


if __name__ == "__main__":
    unittest.main()
