import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model  # noqa: E402
from benchrun import BenchError  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def ref_raw():
    return {
        "raw_vref": [0.5],
        "raw_vtap": [0.475],
        "raw_t_en": [5e-6],
        "raw_t_vref": [21e-6],
        "raw_t_ready": [26e-6],
        "raw_t_rise": [110e-6],
        "raw_t_fall": [237e-6],
        "raw_vinp_rise": [0.4760],
        "raw_vtap_rise": [0.4750],
        "raw_vinp_fall": [0.4620],
        "raw_vtap_fall": [0.4750],
        "raw_t_step_up": [60.005e-6],
        "raw_t_step_rise": [60.25e-6],
        "raw_t_step_down": [100.005e-6],
        "raw_t_step_fall": [101.0e-6],
    }


def rail_raw(final=1.0, cap=100e-9, charge=2.5e-3, shifted=40.002e-6, start=4e-6, knee=0.96, tau=20e-6,
             peak=None):
    """Crossings of an ideal rail that follows the model's own equations."""
    slope = charge / cap
    ramp = shifted + start
    t_knee = ramp + knee / slope
    return {
        "raw_v1_end": [final],
        "raw_v1_knee": [knee],
        "raw_vfb_end": [final / 2],
        "raw_t1_en": [40e-6],
        "raw_t1_h": [shifted],
        "raw_t1_10": [ramp + 0.1 * final / slope],
        "raw_t1_70": [ramp + 0.7 * final / slope],
        "raw_t1_knee": [t_knee],
        "raw_t1_tail": [t_knee + tau * math.log(1 / 0.7)],
        "raw_v1_peak": [final if peak is None else peak],
    }


class RefParameters(unittest.TestCase):
    def test_known_answer(self):
        params = model.ref_parameters(ref_raw())
        self.assertAlmostEqual(params["REF_READY_DELAY_S"], 21e-6, delta=1e-12)
        self.assertAlmostEqual(params["REF_START_S"], 16e-6, delta=1e-12)
        self.assertAlmostEqual(params["REF_TAP_RATIO"], 0.95, places=9)
        self.assertAlmostEqual(params["CMP_RISE_RATIO"], 0.4760 / 0.4750, places=9)
        self.assertAlmostEqual(params["CMP_FALL_RATIO"], 0.4620 / 0.4750, places=9)
        self.assertAlmostEqual(params["CMP_RISE_DELAY_S"], 0.245e-6, delta=1e-12)
        self.assertAlmostEqual(params["CMP_FALL_DELAY_S"], 0.995e-6, delta=1e-12)

    def test_swapped_trips_fail(self):
        raw = ref_raw()
        raw["raw_vinp_rise"], raw["raw_vinp_fall"] = raw["raw_vinp_fall"], raw["raw_vinp_rise"]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)

    def test_ready_before_enable_fails(self):
        raw = ref_raw()
        raw["raw_t_ready"] = [4e-6]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)

    def test_failed_measure_fails(self):
        raw = ref_raw()
        raw["raw_t_step_fall"] = [-1.0]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)

    def test_missing_figure_fails(self):
        raw = ref_raw()
        del raw["raw_vtap_rise"]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)


class RailParameters(unittest.TestCase):
    def test_known_answer(self):
        params = model.rail_parameters(rail_raw(), 1, 100e-9, 0.0)
        self.assertAlmostEqual(params["RAIL_1V0_CHARGE_A"], 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(params["RAIL_1V0_START_S"], 4e-6, delta=1e-12)
        self.assertAlmostEqual(params["RAIL_1V0_TAU_S"], 20e-6, delta=1e-12)
        self.assertAlmostEqual(params["RAIL_1V0_KNEE_V"], 0.96)
        self.assertAlmostEqual(params["RAIL_1V0_FINAL_V"], 1.0)
        self.assertAlmostEqual(params["SHIFT_DELAY_1V0_S"], 2e-9, delta=1e-15)

    def test_charge_scales_with_capacitor(self):
        small = model.rail_parameters(rail_raw(cap=50e-9, charge=1.25e-3), 1, 50e-9, 0.0)
        self.assertAlmostEqual(small["RAIL_1V0_CHARGE_A"], 1.25e-3, delta=1e-9)
        self.assertAlmostEqual(small["RAIL_1V0_START_S"], 4e-6, delta=1e-12)

    def test_divider_ratio(self):
        raw = rail_raw()
        raw.update({name.replace("v1", "v5").replace("t1", "t5"): value
                    for name, value in rail_raw(final=0.5, cap=10e-9, charge=1e-3, knee=0.48).items()
                    if name != "raw_vfb_end"})
        params = model.rails_parameters(raw)
        self.assertAlmostEqual(params["DIVIDER_RATIO"], 0.5)
        self.assertAlmostEqual(params["RAIL_0V5_CHARGE_A"], 1e-3, delta=1e-9)
        self.assertAlmostEqual(params["RAIL_1V0_CHARGE_A"], 2.5e-3, delta=1e-9)

    def test_swapped_crossings_fail(self):
        raw = rail_raw()
        raw["raw_t1_10"], raw["raw_t1_70"] = raw["raw_t1_70"], raw["raw_t1_10"]
        with self.assertRaises(BenchError):
            model.rail_parameters(raw, 1, 100e-9, 0.0)

    def test_knee_above_final_has_no_tail(self):
        raw = rail_raw(knee=1.02)
        del raw["raw_t1_tail"]
        params = model.rail_parameters(raw, 1, 100e-9, 0.0)
        self.assertEqual(params["RAIL_1V0_KNEE_V"], 1.0)
        self.assertEqual(params["RAIL_1V0_TAU_S"], model.NO_TAIL_S)

    def test_peak_after_knee_has_no_tail(self):
        # knee under the final value, but the rail rises 2 mV past it before it settles
        raw = rail_raw(knee=0.98, peak=1.002)
        raw["raw_t1_tail"] = [-1.0]
        params = model.rail_parameters(raw, 1, 100e-9, 0.0)
        self.assertEqual(params["RAIL_1V0_KNEE_V"], 0.98)
        self.assertEqual(params["RAIL_1V0_TAU_S"], model.NO_TAIL_S)

    def test_missing_peak_fails(self):
        raw = rail_raw()
        del raw["raw_v1_peak"]
        with self.assertRaises(BenchError):
            model.rail_parameters(raw, 1, 100e-9, 0.0)

    def test_knee_below_ramp_fails(self):
        with self.assertRaises(BenchError):
            model.rail_parameters(rail_raw(knee=0.6), 1, 100e-9, 0.0)

    def test_start_just_before_shifter_is_clamped(self):
        # the 10 to 70 % line meets zero 0.3 us before the shifter edge
        raw = rail_raw(start=-0.3e-6)
        params = model.rail_parameters(raw, 1, 100e-9, 0.0)
        self.assertEqual(params["RAIL_1V0_START_S"], 0.0)

    def test_rise_before_shifter_fails(self):
        raw = rail_raw()
        raw["raw_t1_h"] = [raw["raw_t1_10"][0] - 1e-7]
        with self.assertRaises(BenchError):
            model.rail_parameters(raw, 1, 100e-9, 0.0)

    def test_missing_knee_fails(self):
        raw = rail_raw()
        del raw["raw_t1_knee"]
        with self.assertRaises(BenchError):
            model.rail_parameters(raw, 1, 100e-9, 0.0)


class WakeFigures(unittest.TestCase):
    def test_error_both_ways(self):
        self.assertAlmostEqual(model.wake_error_pct(110.0, 100.0), 10.0)
        self.assertAlmostEqual(model.wake_error_pct(90.0, 100.0), 10.0)
        self.assertAlmostEqual(model.wake_error_pct(100.0, 80.0), 25.0)

    def test_error_without_transistor_wake_fails(self):
        with self.assertRaises(BenchError):
            model.wake_error_pct(100.0, 0.0)

    def test_transistor_wake(self):
        raw = {"raw_t_en": [10.005e-6], "raw_t_pg": [130.005e-6],
               "raw_v1_pg": [0.98], "raw_v5_pg": [0.49]}
        wake = model.transistor_wake(raw)
        self.assertAlmostEqual(wake["wake_us"], 120.0, places=6)
        raw["raw_t_pg"] = [9e-6]
        with self.assertRaises(BenchError):
            model.transistor_wake(raw)

    def test_model_log(self):
        text = "wake_us = 121.5\nvout_1v0 = 0.985\nvout_0v5 = 0.497\n$finish called\n"
        wake = model.model_wake(text)
        self.assertEqual(wake, {"wake_us": 121.5, "vout_1v0": 0.985, "vout_0v5": 0.497})

    def test_garbled_model_log_fails(self):
        for text in ("wake_us = x\nvout_1v0 = 1\nvout_0v5 = 0.5\n",
                     "vout_1v0 = 1\nvout_0v5 = 0.5\n",
                     "wake_us = 100\nwake_us = 101\nvout_1v0 = 1\nvout_0v5 = 0.5\n"):
            with self.subTest(text=text), self.assertRaises(BenchError):
                model.model_wake(text)

    def test_failures_in_both_orders(self):
        good = {"wake_us": 120.0, "vout_1v0": 0.99, "vout_0v5": 0.495}
        self.assertEqual(model.wake_failures(good), [])
        low_1v0 = dict(good, vout_1v0=0.96)
        low_0v5 = dict(good, vout_0v5=0.48)
        self.assertEqual(len(model.wake_failures(low_1v0)), 1)
        self.assertIn("vout_1v0", model.wake_failures(low_1v0)[0])
        self.assertIn("vout_0v5", model.wake_failures(low_0v5)[0])
        self.assertEqual(len(model.wake_failures(dict(low_1v0, wake_us=201.0))), 2)


class Files(unittest.TestCase):
    def test_params_text(self):
        text = model.params_text({"RAIL_1V0_CHARGE_A": 2.5e-3, "DIVIDER_RATIO": 0.5}, "test")
        self.assertEqual(text.splitlines(), [
            "// test",
            "localparam real DIVIDER_RATIO = 0.5;",
            "localparam real RAIL_1V0_CHARGE_A = 0.0025;",
        ])

    def test_params_not_finite_fail(self):
        with self.assertRaises(BenchError):
            model.params_text({"REF_START_S": math.nan}, "test")

    def test_local_header(self):
        os.environ.setdefault("PDK_ROOT", "/opt/pdk")
        text = model.local_header("ss", 1.8, 35, 1.14)
        self.assertIn("cornerMOShv.lib mos_ss", text)
        self.assertIn("cornerRES.lib res_wcs", text)
        self.assertIn(".temp 35\n", text)
        self.assertIn(".param vka=1.14\n", text)


def ideal_params(charge_1v0):
    """A macro whose wake can be worked out by hand: the 1.0 V rail ramps at its limit
    up to 0.96 V and trips at 0.95 V."""
    return {
        "REF_VREF_V": 0.5, "REF_TAP_RATIO": 0.95, "REF_START_S": 10e-6, "REF_READY_DELAY_S": 20e-6,
        "CMP_RISE_RATIO": 1.0, "CMP_FALL_RATIO": 0.975, "CMP_RISE_DELAY_S": 0.2e-6,
        "CMP_FALL_DELAY_S": 1e-6, "SHIFT_DELAY_1V0_S": 2e-9, "SHIFT_DELAY_0V5_S": 2e-9,
        "RAIL_1V0_START_S": 4e-6, "RAIL_1V0_CHARGE_A": charge_1v0, "RAIL_1V0_KNEE_V": 0.96,
        "RAIL_1V0_TAU_S": 5e-6, "RAIL_1V0_FINAL_V": 1.0, "RAIL_1V0_CAP_F": 100e-9,
        "RAIL_1V0_LOAD_A": 0.0, "RAIL_0V5_START_S": 8e-6, "RAIL_0V5_CHARGE_A": 1e-3,
        "RAIL_0V5_KNEE_V": 0.48, "RAIL_0V5_TAU_S": 1e-6, "RAIL_0V5_FINAL_V": 0.5,
        "RAIL_0V5_CAP_F": 10e-9, "RAIL_0V5_LOAD_A": 0.0, "DIVIDER_RATIO": 0.5,
    }


class ModelTestbench(unittest.TestCase):
    def wake(self, charge_1v0):
        if shutil.which("iverilog") is None:
            self.fail("iverilog missing")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "params.svh"), "w") as handle:
                handle.write(model.params_text(ideal_params(charge_1v0), "test"))
            binary = os.path.join(folder, "tb.vvp")
            sources = [os.path.join(ROOT, path) for path in model.MODEL_SOURCES]
            subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + sources,
                           check=True, capture_output=True, timeout=120)
            result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True,
                                    text=True, timeout=120)
        return model.model_wake(result.stdout)

    def test_half_the_current_doubles_the_ramp(self):
        # 0.95 V into 100 nF takes 38 us at 2.5 mA and 76 us at 1.25 mA. The sequencer
        # samples pg_1v0 on the clock, so the two wakes may differ by one more cycle.
        fast = self.wake(2.5e-3)
        slow = self.wake(1.25e-3)
        self.assertAlmostEqual(slow["wake_us"] - fast["wake_us"], 38.0, delta=0.79)

    def test_known_wake(self):
        # enable synchroniser 2 to 3 cycles, ready 20 us, ready synchroniser and count 34 cycles,
        # 1.0 V rail 4 + 38 + 0.2 us, synchroniser 2 cycles, 0.5 V rail 8 + 4.75 + 0.2 us,
        # synchroniser and settling 18 cycles: 75.15 us plus 56 to 57 cycles of 0.78125 us
        wake = self.wake(2.5e-3)
        self.assertGreater(wake["wake_us"], 75.15 + 56 * 0.78125 - 0.1)
        self.assertLess(wake["wake_us"], 75.15 + 58 * 0.78125 + 0.1)
        self.assertAlmostEqual(wake["vout_1v0"], 1.0, delta=0.01)
        self.assertAlmostEqual(wake["vout_0v5"], 0.5, delta=0.005)


if __name__ == "__main__":
    unittest.main()
