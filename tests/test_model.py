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
        "raw_vhi": [0.5125],
        "raw_t_ov_rise": [150e-6],
        "raw_t_ov_fall": [330e-6],
        "raw_vinp_ov_rise": [0.5120],
        "raw_vhi_ov_rise": [0.5125],
        "raw_vinp_ov_fall": [0.5100],
        "raw_vhi_ov_fall": [0.5125],
        "raw_t_dis_rise": [160e-6],
        "raw_t_dis_fall": [320e-6],
        "raw_vinp_dis_rise": [0.4995],
        "raw_vref_dis_rise": [0.5],
        "raw_vinp_dis_fall": [0.4980],
        "raw_vref_dis_fall": [0.5],
    }


def rail_raw(final=1.0, cap=100e-9, charge=2.5e-3, shifted=40.002e-6, start=4e-6, knee=0.96, tau=20e-6,
             peak=None, fall=(-1.0, -1.0)):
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
        "raw_v1_fall_start": [fall[0]],
        "raw_v1_fall_end": [fall[1]],
        "raw_vref_end": [final / 2],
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

    def test_discharge_ramp(self):
        params = model.ref_parameters(ref_raw())
        self.assertAlmostEqual(params["DIS_RAMP_RISE_RATIO"], 0.999, places=9)
        self.assertAlmostEqual(params["DIS_RAMP_FALL_RATIO"], 0.996, places=9)

    def test_swapped_discharge_trips_fail(self):
        raw = ref_raw()
        raw["raw_vinp_dis_rise"], raw["raw_vinp_dis_fall"] = [0.4980], [0.4995]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)

    def test_discharge_release_before_trip_fails(self):
        raw = ref_raw()
        raw["raw_t_dis_rise"], raw["raw_t_dis_fall"] = [320e-6], [160e-6]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)

    def test_trips_outside_their_bounds_fail(self):
        with self.assertRaises(BenchError):
            model.trip_ratios(ref_raw(), 5e-6, "over-voltage", "ov_", "vhi", 0.9995, 1.05)

    def test_trips_of_each_comparator(self):
        raw = ref_raw()
        self.assertEqual(model.trip_ratios(raw, 5e-6, "discharge", "dis_", "vref", 0.95, 1.05),
                         (0.4995 / 0.5, 0.4980 / 0.5))

    def test_over_voltage_window(self):
        params = model.ref_parameters(ref_raw())
        self.assertAlmostEqual(params["REF_VHI_RATIO"], 1.025, places=9)
        self.assertAlmostEqual(params["OV_RISE_RATIO"], 0.5120 / 0.5125, places=9)
        self.assertAlmostEqual(params["OV_FALL_RATIO"], 0.5100 / 0.5125, places=9)

    def test_swapped_over_voltage_trips_fail(self):
        raw = ref_raw()
        raw["raw_vinp_ov_rise"], raw["raw_vinp_ov_fall"] = raw["raw_vinp_ov_fall"], raw["raw_vinp_ov_rise"]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)

    def test_vhi_under_vref_fails(self):
        raw = ref_raw()
        raw["raw_vhi"] = [0.49]
        with self.assertRaises(BenchError):
            model.ref_parameters(raw)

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
                    if name not in ("raw_vfb_end", "raw_vref_end")})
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

    def test_sequenced_peak_falls_at_its_bleed(self):
        # the rail peaks 2 mV over its end value and falls 1.5 mV in the 30 us window, so 5 uA
        # into 100 nF, down to its regulated value of 0.99 V
        raw = rail_raw(knee=0.98, peak=1.002, fall=(1.0015, 1.0))
        raw["raw_t1_tail"] = [-1.0]
        params = model.rail_parameters(raw, 1, 100e-9, 0.0, 0.99)
        self.assertEqual(params["RAIL_1V0_TAU_S"], model.NO_TAIL_S)
        self.assertAlmostEqual(params["RAIL_1V0_FINAL_V"], 1.002)
        self.assertAlmostEqual(params["RAIL_1V0_BLEED_A"], 5e-6, delta=1e-12)
        self.assertAlmostEqual(params["RAIL_1V0_REGULATED_V"], 0.99)

    def test_sequenced_regulated_value_is_under_the_peak(self):
        raw = rail_raw(knee=0.98, peak=1.002, fall=(1.0015, 1.0))
        raw["raw_t1_tail"] = [-1.0]
        params = model.rail_parameters(raw, 1, 100e-9, 0.0, 1.01)
        self.assertAlmostEqual(params["RAIL_1V0_REGULATED_V"], 1.002)

    def test_sequenced_peak_without_fall_fails(self):
        for fall in ((1.0, 1.0015), (-1.0, 1.0), (1.0, -1.0)):
            raw = rail_raw(knee=0.98, peak=1.002, fall=fall)
            raw["raw_t1_tail"] = [-1.0]
            with self.subTest(fall=fall), self.assertRaises(BenchError):
                model.rail_parameters(raw, 1, 100e-9, 0.0, 0.99)

    def test_late_peak_is_held(self):
        # the fall window did not fit after the peak: the rail is held at its peak, no bleed
        raw = rail_raw(knee=0.98, peak=1.002)
        raw["raw_t1_tail"] = [-1.0]
        params = model.rail_parameters(raw, 1, 100e-9, 0.0, 0.99)
        self.assertEqual(params["RAIL_1V0_BLEED_A"], 0.0)
        self.assertAlmostEqual(params["RAIL_1V0_FINAL_V"], 1.002)

    def test_follow_current_from_the_95_percent_crossing(self):
        raw = rail_raw(knee=0.88)
        t_knee = raw["raw_t1_knee"][0]
        # 0.95 - 0.88 = 70 mV in 35 us on 100 nF is 200 uA, and in 3.5 us 2 mA
        raw["raw_t1_95"] = [t_knee + 35e-6]
        self.assertAlmostEqual(model.rail_parameters(raw, 1, 100e-9, 0.0)["RAIL_1V0_FOLLOW_A"],
                               200e-6, delta=1e-12)
        raw["raw_t1_95"] = [t_knee + 3.5e-6]
        self.assertAlmostEqual(model.rail_parameters(raw, 1, 100e-9, 0.0)["RAIL_1V0_FOLLOW_A"],
                               2e-3, delta=1e-12)

    def test_follow_current_without_crossing_is_zero(self):
        raw = rail_raw(knee=0.88)
        raw["raw_t1_95"] = [-1.0]
        self.assertEqual(model.rail_parameters(raw, 1, 100e-9, 0.0)["RAIL_1V0_FOLLOW_A"], 0.0)

    def test_95_percent_before_the_knee_fails(self):
        raw = rail_raw(knee=0.88)
        raw["raw_t1_95"] = [raw["raw_t1_knee"][0] - 1e-6]
        with self.assertRaises(BenchError):
            model.rail_parameters(raw, 1, 100e-9, 0.0)

    def test_first_pass_has_no_bleed(self):
        raw = rail_raw(knee=0.98, peak=1.002)
        raw["raw_t1_tail"] = [-1.0]
        params = model.rail_parameters(raw, 1, 100e-9, 0.0)
        self.assertEqual(params["RAIL_1V0_BLEED_A"], 0.0)
        self.assertAlmostEqual(params["RAIL_1V0_FINAL_V"], 1.0)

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


def window_raw(over_1v0=(-1.0, -1.0), over_0v5=(-1.0, -1.0), levels_1v0=(-1.0, -1.0),
               levels_0v5=(-1.0, -1.0)):
    """Over-voltage edges of benches/model/sequenced.sp, vhi at 0.5125 V."""
    return {
        "raw_vhi_end": [0.5125],
        "raw_t1_over": [over_1v0[0]], "raw_t1_clear": [over_1v0[1]],
        "raw_vfb_over": [levels_1v0[0]], "raw_vfb_clear": [levels_1v0[1]],
        "raw_t5_over": [over_0v5[0]], "raw_t5_clear": [over_0v5[1]],
        "raw_v5_over": [levels_0v5[0]], "raw_v5_clear": [levels_0v5[1]],
    }


def discharge_raw(edges=(-1.0, -1.0), levels=(-1.0, -1.0), tap=0.985):
    """Discharge edges of benches/model/sequenced.sp, vref at 0.5 V and the rail at 0.505 V."""
    return {
        "raw_vref_end": [0.5], "raw_v5_end": [0.505], "raw_tap5_end": [tap * 0.505],
        "raw_t5_dis": [edges[0]], "raw_t5_undis": [edges[1]],
        "raw_v5_dis": [levels[0]], "raw_v5_undis": [levels[1]],
        "raw_t5_peak": [112e-6], "raw_v5_peak": [0.5115],
    }


class DischargeParameters(unittest.TestCase):
    def test_no_switch_takes_the_ramp_over_the_tap(self):
        params = model.discharge_levels(discharge_raw(), 0.999, 0.996)
        self.assertAlmostEqual(params["DIS_RISE_RATIO"], 0.999 / 0.985, places=9)
        self.assertAlmostEqual(params["DIS_FALL_RATIO"], 0.996 / 0.985, places=9)

    def test_levels_on_the_rail(self):
        raw = discharge_raw(edges=(110e-6, 125e-6), levels=(0.5070, 0.5050))
        params = model.discharge_levels(raw, 0.999, 0.996)
        self.assertAlmostEqual(params["DIS_RISE_RATIO"], 1.014, places=9)
        self.assertAlmostEqual(params["DIS_FALL_RATIO"], 1.010, places=9)

    def test_set_at_the_peak_stays_under_it(self):
        raw = discharge_raw(edges=(112e-6, 125e-6), levels=(0.5115, 0.5050))
        params = model.discharge_levels(raw, 1.01, 0.996)
        self.assertAlmostEqual(params["DIS_RISE_RATIO"], 1.0228, places=9)

    def test_set_just_before_the_peak_at_its_voltage_keeps_the_ramp_level(self):
        raw = discharge_raw(edges=(112e-6 - 4e-9, 125e-6), levels=(0.5115, 0.5050))
        params = model.discharge_levels(raw, 0.999, 0.996)
        self.assertAlmostEqual(params["DIS_RISE_RATIO"], 0.999 / 0.985, places=9)

    def test_set_after_the_peak_keeps_the_ramp_level(self):
        raw = discharge_raw(edges=(113e-6, 125e-6), levels=(0.5112, 0.5050))
        params = model.discharge_levels(raw, 0.999, 0.996)
        self.assertAlmostEqual(params["DIS_RISE_RATIO"], 0.999 / 0.985, places=9)

    def test_set_without_clear_keeps_the_ramp_clear(self):
        raw = discharge_raw(edges=(110e-6, -1.0), levels=(0.5070, -1.0))
        params = model.discharge_levels(raw, 0.999, 0.996)
        self.assertAlmostEqual(params["DIS_RISE_RATIO"], 1.014, places=9)
        self.assertAlmostEqual(params["DIS_FALL_RATIO"], 0.996 / 0.985, places=9)

    def test_clear_over_set_fails(self):
        raw = discharge_raw(edges=(110e-6, 125e-6), levels=(0.5050, 0.5070))
        with self.assertRaises(BenchError):
            model.discharge_levels(raw, 0.999, 0.996)

    def test_clear_before_set_fails(self):
        raw = discharge_raw(edges=(125e-6, 110e-6), levels=(0.5070, 0.5050))
        with self.assertRaises(BenchError):
            model.discharge_levels(raw, 0.999, 0.996)

    def test_tap_out_of_range_fails(self):
        with self.assertRaises(BenchError):
            model.discharge_levels(discharge_raw(tap=1.2), 0.999, 0.996)

    def test_sink(self):
        raw = {"raw_dis_v_low": [0.505], "raw_dis_v_high": [0.5175],
               "raw_dis_i_low": [8.9e-6], "raw_dis_i_high": [9.1e-6],
               "raw_bleed_i_low": [0.5e-6]}
        params = model.sink_parameters(raw)
        self.assertEqual(params["DIS_SINK_HIGH_A"], 9.1e-6)
        self.assertEqual(params["DIS_SINK_LOW_V"], 0.505)
        self.assertEqual(params["RAIL_0V5_BLEED_A"], 0.5e-6)

    def test_sink_falling_with_voltage_fails(self):
        raw = {"raw_dis_v_low": [0.505], "raw_dis_v_high": [0.5175],
               "raw_dis_i_low": [9.1e-6], "raw_dis_i_high": [8.9e-6],
               "raw_bleed_i_low": [0.5e-6]}
        with self.assertRaises(BenchError):
            model.sink_parameters(raw)

    def test_bleed_over_the_sink_fails(self):
        raw = {"raw_dis_v_low": [0.505], "raw_dis_v_high": [0.5175],
               "raw_dis_i_low": [8.9e-6], "raw_dis_i_high": [9.1e-6],
               "raw_bleed_i_low": [9.5e-6]}
        with self.assertRaises(BenchError):
            model.sink_parameters(raw)

    def test_missing_sink_fails(self):
        with self.assertRaises(BenchError):
            model.sink_parameters({"raw_dis_v_low": [0.505], "raw_dis_v_high": [0.5175],
                                   "raw_dis_i_low": [8.9e-6]})


class WindowParameters(unittest.TestCase):
    def test_no_trip_keeps_the_ramp(self):
        params = model.window_parameters(window_raw(), 0.999, 0.996)
        self.assertEqual(params, {"OV_1V0_RISE_RATIO": 0.999, "OV_1V0_FALL_RATIO": 0.996,
                                  "OV_0V5_RISE_RATIO": 0.999, "OV_0V5_FALL_RATIO": 0.996})

    def test_trip_on_the_rail(self):
        # the 0.5 V rail tripped at 0.5120 V and cleared at 0.5100 V, the 1.0 V rail never
        raw = window_raw(over_0v5=(130e-6, 170e-6), levels_0v5=(0.5120, 0.5100))
        params = model.window_parameters(raw, 0.999, 0.996)
        self.assertAlmostEqual(params["OV_0V5_RISE_RATIO"], 0.5120 / 0.5125, places=9)
        self.assertAlmostEqual(params["OV_0V5_FALL_RATIO"], 0.5100 / 0.5125, places=9)
        self.assertEqual(params["OV_1V0_RISE_RATIO"], 0.999)

    def test_trip_without_release_keeps_the_ramp_release(self):
        raw = window_raw(over_1v0=(90e-6, -1.0), levels_1v0=(0.5122, -1.0))
        params = model.window_parameters(raw, 0.999, 0.996)
        self.assertAlmostEqual(params["OV_1V0_RISE_RATIO"], 0.5122 / 0.5125, places=9)
        self.assertEqual(params["OV_1V0_FALL_RATIO"], 0.996)

    def test_release_over_trip_fails(self):
        raw = window_raw(over_0v5=(130e-6, 170e-6), levels_0v5=(0.5100, 0.5120))
        with self.assertRaises(BenchError):
            model.window_parameters(raw, 0.999, 0.996)

    def test_release_before_trip_fails(self):
        raw = window_raw(over_0v5=(170e-6, 130e-6), levels_0v5=(0.5120, 0.5100))
        with self.assertRaises(BenchError):
            model.window_parameters(raw, 0.999, 0.996)

    def test_missing_edge_fails(self):
        raw = window_raw()
        del raw["raw_t5_over"]
        with self.assertRaises(BenchError):
            model.window_parameters(raw, 0.999, 0.996)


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
        text = ("wake_us = 121.5\nvout_1v0 = 0.985\nvout_0v5 = 0.497\nedge_ref_en_us = 1.8\n"
                "edge_en_1v0_us = 60.2\nedge_en_0v5_us = 100.4\n$finish called\n")
        wake = model.model_wake(text)
        self.assertEqual(wake, {"wake_us": 121.5, "vout_1v0": 0.985, "vout_0v5": 0.497,
                                "edge_ref_en_us": 1.8, "edge_en_1v0_us": 60.2, "edge_en_0v5_us": 100.4})

    def test_sequenced_times(self):
        wake = {"edge_ref_en_us": 1.8, "edge_en_1v0_us": 60.2, "edge_en_0v5_us": 100.4}
        times = model.sequenced_times(wake)
        self.assertAlmostEqual(times["t_ref"], 2e-6, delta=1e-12)
        self.assertAlmostEqual(times["t_1v0"], 60.4e-6, delta=1e-12)
        self.assertAlmostEqual(times["t_0v5"], 100.6e-6, delta=1e-12)
        self.assertAlmostEqual(times["t_end"], 220.6e-6, delta=1e-12)

    def test_sequenced_times_out_of_order_fail(self):
        for wake in ({"edge_ref_en_us": 1.8, "edge_en_1v0_us": 100.4, "edge_en_0v5_us": 60.2},
                     {"edge_ref_en_us": -1.0, "edge_en_1v0_us": 60.2, "edge_en_0v5_us": 100.4}):
            with self.subTest(wake=wake), self.assertRaises(BenchError):
                model.sequenced_times(wake)

    def test_garbled_model_log_fails(self):
        edges = "edge_ref_en_us = 1.8\nedge_en_1v0_us = 60.2\nedge_en_0v5_us = 100.4\n"
        for text in ("wake_us = x\nvout_1v0 = 1\nvout_0v5 = 0.5\n" + edges,
                     "vout_1v0 = 1\nvout_0v5 = 0.5\n" + edges,
                     "wake_us = 100\nwake_us = 101\nvout_1v0 = 1\nvout_0v5 = 0.5\n" + edges,
                     "wake_us = 100\nvout_1v0 = 1\nvout_0v5 = 0.5\n"):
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
        "RAIL_1V0_FOLLOW_A": 0.0, "RAIL_0V5_FOLLOW_A": 0.0,
        "RAIL_1V0_TAU_S": 5e-6, "RAIL_1V0_FINAL_V": 1.0, "RAIL_1V0_CAP_F": 100e-9,
        "RAIL_1V0_LOAD_A": 0.0, "RAIL_0V5_START_S": 8e-6, "RAIL_0V5_CHARGE_A": 1e-3,
        "RAIL_0V5_KNEE_V": 0.48, "RAIL_0V5_TAU_S": 1e-6, "RAIL_0V5_FINAL_V": 0.5,
        "RAIL_0V5_CAP_F": 10e-9, "RAIL_0V5_LOAD_A": 0.0, "DIVIDER_RATIO": 0.5,
        "RAIL_1V0_BLEED_A": 0.0, "RAIL_1V0_REGULATED_V": 1.0,
        "RAIL_0V5_BLEED_A": 0.0, "RAIL_0V5_REGULATED_V": 0.5,
        "REF_VHI_RATIO": 1.025, "OV_1V0_RISE_RATIO": 1.0, "OV_1V0_FALL_RATIO": 0.995,
        "OV_0V5_RISE_RATIO": 1.0, "OV_0V5_FALL_RATIO": 0.995,
        "DIS_RISE_RATIO": 2.0, "DIS_FALL_RATIO": 2.0, "DIS_SINK_LOW_V": 0.5,
        "DIS_SINK_HIGH_V": 0.52, "DIS_SINK_LOW_A": 0.0, "DIS_SINK_HIGH_A": 0.0,
    }


class ModelTestbench(unittest.TestCase):
    def wake(self, charge_1v0, **changes):
        if shutil.which("iverilog") is None:
            self.fail("iverilog missing")
        params = ideal_params(charge_1v0)
        params.update(changes)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "params.svh"), "w") as handle:
                handle.write(model.params_text(params, "test"))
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

    def test_overshoot_waits_for_the_window(self):
        # The 0.5 V rail peaks at 0.52 V, over the trip of vhi (0.5125 V), and falls at 1 uA
        # into 10 nF, 0.1 mV/us. It clears the window at 0.995 of vhi (0.50994 V) 100.6 us after
        # its peak, so power_good comes about that much later than in the known wake, and the
        # rail has fallen 1.4 mV more in the synchroniser and settling count.
        plain = self.wake(2.5e-3)
        held = self.wake(2.5e-3, RAIL_0V5_FINAL_V=0.52, RAIL_0V5_TAU_S=model.NO_TAIL_S,
                         RAIL_0V5_BLEED_A=1e-6, RAIL_0V5_REGULATED_V=0.5)
        self.assertAlmostEqual(held["wake_us"] - plain["wake_us"], 100.6, delta=2.0)
        self.assertAlmostEqual(held["vout_0v5"], 0.5085, delta=0.0003)

    def test_overshoot_under_the_trip_does_not_wait(self):
        plain = self.wake(2.5e-3)
        below = self.wake(2.5e-3, RAIL_0V5_FINAL_V=0.51, RAIL_0V5_TAU_S=model.NO_TAIL_S,
                          RAIL_0V5_BLEED_A=1e-6, RAIL_0V5_REGULATED_V=0.5)
        self.assertAlmostEqual(below["wake_us"], plain["wake_us"], delta=0.8)

    def test_discharge_shortens_the_hold(self):
        # The sink of 9 uA with the 1 uA bleed takes the rail from 0.52 V at 1 mV/us. It clears at
        # 1.01 of vref (0.505 V), after the window has cleared at 0.50994 V, 10.06 us after the
        # peak instead of 100.6 us, and the rail then falls at 0.1 mV/us again.
        plain = self.wake(2.5e-3)
        held = dict(RAIL_0V5_FINAL_V=0.52, RAIL_0V5_TAU_S=model.NO_TAIL_S,
                    RAIL_0V5_BLEED_A=1e-6, RAIL_0V5_REGULATED_V=0.5)
        sunk = self.wake(2.5e-3, DIS_RISE_RATIO=1.014, DIS_FALL_RATIO=1.01,
                         DIS_SINK_LOW_A=9e-6, DIS_SINK_HIGH_A=9e-6, **held)
        self.assertAlmostEqual(sunk["wake_us"] - plain["wake_us"], 10.06, delta=1.6)

    def test_sink_follows_the_rail(self):
        # A sink of 4 uA at 0.5 V rising to 14 uA at 0.52 V takes the rail from 0.52 V to the
        # window's release (0.50994 V) in 20 us times ln(15 / 9.97), 8.17 us, against 10.06 us
        # at a steady 9 uA.
        held = dict(RAIL_0V5_FINAL_V=0.52, RAIL_0V5_TAU_S=model.NO_TAIL_S,
                    RAIL_0V5_BLEED_A=1e-6, RAIL_0V5_REGULATED_V=0.5,
                    DIS_RISE_RATIO=1.014, DIS_FALL_RATIO=1.01)
        steady = self.wake(2.5e-3, DIS_SINK_LOW_A=9e-6, DIS_SINK_HIGH_A=9e-6, **held)
        sloped = self.wake(2.5e-3, DIS_SINK_LOW_A=4e-6, DIS_SINK_HIGH_A=14e-6, **held)
        self.assertAlmostEqual(steady["wake_us"] - sloped["wake_us"], 1.89, delta=0.8)

    def test_edges(self):
        wake = self.wake(2.5e-3)
        self.assertGreater(wake["edge_ref_en_us"], 0.0)
        self.assertGreater(wake["edge_en_1v0_us"], wake["edge_ref_en_us"] + 20.0)
        self.assertAlmostEqual(wake["edge_en_0v5_us"] - wake["edge_en_1v0_us"], 42.2, delta=3 * 0.79)


if __name__ == "__main__":
    unittest.main()
