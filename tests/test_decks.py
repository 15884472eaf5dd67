import glob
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


if __name__ == "__main__":
    unittest.main()
