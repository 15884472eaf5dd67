"""The measurement lines of benches/on_events.sp on flags and rails of known timing."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.MULTILINE)
END_US = 470.0
EDGE_US = 0.01
HIGH = 1.2


def measurement_lines():
    """The bench's control lines after its transient, up to .endc."""
    with open(os.path.join(ROOT, "benches", "on_events.sp")) as handle:
        lines = handle.read().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("tran 250n 470u")) + 1
    end = next(k for k in range(start, len(lines)) if lines[k].strip() == ".endc")
    return lines[start:end]


def pwl(name, node, high_stretches, low=0.0, high=HIGH):
    """A source that is high over each (start, end) stretch in us and low elsewhere."""
    points = []
    for start, end in high_stretches:
        if start == 0.0:
            points.append((0.0, high))
        else:
            points += [(start, low), (start + EDGE_US, high)]
        if end < END_US:
            points += [(end, high), (end + EDGE_US, low)]
    if not points or points[0][0] > 0.0:
        points.insert(0, (0.0, low))
    text = " ".join(f"{time:g}u {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def rail(name, node, nominal, corners):
    """A rail at nominal that visits each (time in us, volts) corner in 1 us and comes back."""
    points = [(0.0, nominal)]
    for time, volts in corners:
        points += [(time, nominal), (time + 1, volts), (time + 2, nominal)]
    text = " ".join(f"{time:g}u {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def window(over, under, skew_us=0.0):
    """pg and pgcmp's output for a rail whose over flag is high over the over stretches and which
    sits below its window over the under stretches. pg comes back skew_us after a flag clears,
    as it does behind pgwin, while pgcmp's output stays high."""
    def complement(lows):
        highs, time = [], 0.0
        for start, end in sorted(lows):
            highs.append((time, start))
            time = end
        return highs + [(time, END_US)]

    pg = complement([(start, end + skew_us) for start, end in over] + list(under))
    return pg, complement(under)


def deck(over_1v0, over_0v5, under_1v0=(), under_0v5=(), above=True, pg_early=True):
    pg_1v0, above_1v0 = window(over_1v0, under_1v0, skew_us=0.02)
    pg_0v5, above_0v5 = window(over_0v5, under_0v5, skew_us=0.02)
    if not pg_early:
        pg_1v0 = [(42.0, END_US)]
    sources = [
        pwl("vover1", "over_1v0", over_1v0),
        pwl("vover5", "over_0v5", over_0v5),
        pwl("vpg1", "pg_1v0", pg_1v0),
        pwl("vpg5", "pg_0v5", pg_0v5),
        rail("vrail1", "vout_1v0", 1.0, [(230.0, 1.03), (330.0, 0.97)]),
        rail("vrail5", "vout_0v5", 0.5, [(130.0, 0.51), (180.0, 0.495)]),
    ]
    sources += [".subckt core gnd"]
    if above:
        sources += [pwl("vabove1", "above_1v0", above_1v0), pwl("vabove5", "above_0v5", above_0v5)]
    sources += ["rground gnd 0 1", ".ends core", "xdut 0 core"]
    with open(os.path.join(ROOT, "tests", "cases", "on_events_measure.sp")) as handle:
        template = handle.read()
    text = template.replace("* SOURCES", "\n".join(sources))
    return text.replace("* MEASUREMENT", "\n".join(measurement_lines()))


class OnEventsMeasurement(unittest.TestCase):
    def run_deck(self, text):
        if shutil.which("ngspice") is None:
            self.fail("ngspice missing")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "measure.sp")
            with open(path, "w") as handle:
                handle.write(text)
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                    text=True, timeout=120, check=False)
        log = result.stdout + result.stderr
        return result.returncode, log, {name: float(value) for name, value in FIGURE.findall(log)}

    def test_known_stretches(self):
        code, log, figures = self.run_deck(deck(
            over_1v0=[(50.0, 55.0), (130.0, 142.0)], over_0v5=[(60.0, 68.0), (90.0, 93.0)],
            under_1v0=[(180.0, 184.0)], under_0v5=[(182.0, 185.0)]))
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(figures["over_us_1v0"], 12.0, delta=0.05)
        self.assertAlmostEqual(figures["over_us_0v5"], 8.0, delta=0.05)
        self.assertAlmostEqual(figures["over_us"], 12.0, delta=0.05)
        self.assertEqual(figures["over_stretches"], 4)
        # the two rails overlap from 182 to 184 us, so the union is 5 us, not 7
        self.assertAlmostEqual(figures["under_us"], 5.0, delta=0.05)
        self.assertAlmostEqual(figures["v1_high_pct"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["v1_low_pct"], -3.0, delta=0.01)
        self.assertAlmostEqual(figures["v5_high_pct"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["v5_low_pct"], -1.0, delta=0.01)

    def test_longest_in_the_other_order(self):
        code, log, figures = self.run_deck(deck(
            over_1v0=[(50.0, 62.0), (130.0, 135.0)], over_0v5=[(70.0, 73.0), (230.0, 245.0)]))
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(figures["over_us_1v0"], 12.0, delta=0.05)
        self.assertAlmostEqual(figures["over_us_0v5"], 15.0, delta=0.05)
        self.assertAlmostEqual(figures["over_us"], 15.0, delta=0.05)
        self.assertEqual(figures["under_us"], 0.0)

    def test_flag_high_at_the_end_counts_to_the_end(self):
        code, log, figures = self.run_deck(deck(
            over_1v0=[(50.0, 58.0), (460.0, END_US)], over_0v5=[]))
        self.assertEqual(code, 0, log[-2000:])
        self.assertAlmostEqual(figures["over_us"], 10.0, delta=0.05)
        self.assertEqual(figures["over_stretches"], 2)

    def test_pg_behind_a_clearing_flag_is_not_under(self):
        code, log, figures = self.run_deck(deck(over_1v0=[(50.0, 55.0)], over_0v5=[(60.0, 61.0)]))
        self.assertEqual(code, 0, log[-2000:])
        self.assertEqual(figures["under_us"], 0.0)

    def test_missing_pgcmp_output_fails(self):
        code, log, figures = self.run_deck(deck(over_1v0=[(50.0, 55.0)], over_0v5=[],
                                                above=False))
        self.assertNotEqual(code, 0)
        self.assertNotIn("under_us", figures)

    def test_window_bad_before_the_first_event_fails(self):
        code, log, figures = self.run_deck(deck(over_1v0=[], over_0v5=[], pg_early=False))
        self.assertNotEqual(code, 0)
        self.assertIn("not inside its window", log)
        self.assertNotIn("over_us", figures)


if __name__ == "__main__":
    unittest.main()
