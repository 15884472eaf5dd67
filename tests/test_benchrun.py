import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import benchrun  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ParseFigures(unittest.TestCase):
    def test_reads_prefixed_lines_only(self):
        text = "raw_a = 1.5\nvbefore = 9.9e-01 from= 4e-05 to= 5e-05\nraw_b = -2e-3\n"
        figures = benchrun.parse_figures(text, "raw_")
        self.assertEqual(figures, {"raw_a": [1.5], "raw_b": [-0.002]})

    def test_garbled_value_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.parse_figures("raw_t_pg = failed\n", "raw_")

    def test_missing_figure_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.single({"raw_a": [1.0]}, "raw_b")

    def test_repeated_figure_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.single({"raw_a": [1.0, 2.0]}, "raw_a")


class TrimBits(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(benchrun.trim_bits(8), [0, 0, 0, 1])
        self.assertEqual(benchrun.trim_bits(1), [1, 0, 0, 0])
        self.assertEqual(benchrun.trim_bits(13), [1, 0, 1, 1])

    def test_out_of_range_fails(self):
        for code in (-1, 16, 2.5):
            with self.assertRaises(benchrun.BenchError):
                benchrun.trim_bits(code)


class RailError(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(benchrun.rail_error_pct(0.97, 1.0), 3.0)
        self.assertAlmostEqual(benchrun.rail_error_pct(0.51, 0.5), 2.0)

    def test_worst_in_both_orders(self):
        low = (0.99, 1.0)
        high = (0.485, 0.5)
        self.assertAlmostEqual(benchrun.worst_rail_error_pct([low, high]), 3.0)
        self.assertAlmostEqual(benchrun.worst_rail_error_pct([high, low]), 3.0)

    def test_empty_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.worst_rail_error_pct([])


class Excursion(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(benchrun.excursion_pct(1.03, 0.99, 1.0), 3.0)
        self.assertAlmostEqual(benchrun.excursion_pct(1.01, 0.98, 1.0), 2.0)
        self.assertAlmostEqual(benchrun.excursion_pct(0.5, 0.5, 0.5), 0.0)

    def test_sides_in_both_orders(self):
        # the same 2 % above or below gives the same figure, whichever side it is on
        self.assertAlmostEqual(benchrun.excursion_pct(0.51, 0.5, 0.5), 2.0)
        self.assertAlmostEqual(benchrun.excursion_pct(0.5, 0.49, 0.5), 2.0)

    def test_ramp_below_nominal_is_not_an_excursion(self):
        # a highest value under nominal and a lowest value over it say nothing against the rail
        self.assertAlmostEqual(benchrun.excursion_pct(0.9, 1.1, 1.0), 0.0)


class ModeFigures(unittest.TestCase):
    def test_known_case(self):
        raw = benchrun.parse_figures(read_case("mode_good.log"), "raw_")
        figures = benchrun.mode_figures(raw)
        self.assertAlmostEqual(figures["wake_us"], 100.0, places=6)
        # the 0.5 V rail is 3 mV low at power_good (0.6 %), the 1.0 V rail 4 mV high (0.4 %)
        self.assertAlmostEqual(figures["pg_err_pct"], 0.6, places=6)
        self.assertAlmostEqual(figures["v1_excursion_pct"], 1.2, places=6)
        # 0.509 is 1.8 % high and 0.493 is 1.4 % low, so the high side is the figure
        self.assertAlmostEqual(figures["v5_excursion_pct"], 1.8, places=6)

    def test_missing_reading_fails(self):
        raw = benchrun.parse_figures(read_case("mode_good.log"), "raw_")
        del raw["raw_v5_min_after"]
        with self.assertRaises(benchrun.BenchError):
            benchrun.mode_figures(raw)


class CycleFigures(unittest.TestCase):
    def test_known_cycle(self):
        raw = benchrun.parse_figures(read_case("cycle_good.log"), "raw_")
        figures = benchrun.cycle_figures(raw)
        self.assertAlmostEqual(figures["wake_us"], 120.0, places=6)
        # the 0.5 V rail sits 10 mV low at power_good: 2 %, against 1 % on the 1.0 V rail
        self.assertAlmostEqual(figures["pg_err_pct"], 2.0, places=6)
        # worst settled reading is the 1.0 V rail at full load, 15 mV low
        self.assertAlmostEqual(figures["settled_err_pct"], 1.5, places=6)
        self.assertAlmostEqual(figures["iin_peak_ma"], 3.2, places=6)
        self.assertAlmostEqual(figures["ika_off_ua"], 0.05, places=6)
        self.assertAlmostEqual(figures["pg_fall_cycles"], 0.5 * 1.28, places=6)
        self.assertAlmostEqual(figures["pg_on_min_frac"], 0.9998, places=6)

    def test_peaks_take_the_worse_rail(self):
        raw = benchrun.parse_figures(read_case("cycle_good.log"), "raw_")
        figures = benchrun.cycle_figures(raw)
        # 1.0 V at +1.2 % beats 0.5 V at +0.6 % in the wake, and 0.5 V at +2.3 % wins the release
        self.assertAlmostEqual(figures["v1_peak_pct"], 1.2, places=6)
        self.assertAlmostEqual(figures["wake_peak_pct"], 1.2, places=6)
        self.assertAlmostEqual(figures["release_peak_pct"], 2.3, places=6)

    def test_peak_below_nominal_is_negative(self):
        self.assertAlmostEqual(benchrun.above_pct(0.99, 1.0), -1.0, places=6)
        self.assertAlmostEqual(benchrun.above_pct(0.51, 0.5), 2.0, places=6)

    def test_power_good_dropping_in_on_is_read(self):
        raw = benchrun.parse_figures(read_case("cycle_good.log"), "raw_")
        raw["raw_pg_on_frac"] = [0.02]
        self.assertAlmostEqual(benchrun.cycle_figures(raw)["pg_on_min_frac"], 0.02, places=6)

    def test_missing_power_good_hold_fails(self):
        raw = benchrun.parse_figures(read_case("cycle_good.log"), "raw_")
        del raw["raw_pg_on_frac"]
        with self.assertRaises(benchrun.BenchError):
            benchrun.cycle_figures(raw)

    def test_power_good_before_enable_fails(self):
        raw = benchrun.parse_figures(read_case("cycle_good.log"), "raw_")
        raw["raw_t_pg"] = [5e-6]
        with self.assertRaises(benchrun.BenchError):
            benchrun.cycle_figures(raw)

    def test_truncated_log_fails(self):
        raw = benchrun.parse_figures(read_case("cycle_truncated.log"), "raw_")
        with self.assertRaises(benchrun.BenchError):
            benchrun.cycle_figures(raw)


class WakeFigures(unittest.TestCase):
    RAW = {
        "raw_t_en": [10e-6], "raw_t_pg": [150e-6], "raw_v1_pg": [0.975], "raw_v5_pg": [0.505],
        "raw_iin_peak": [3.5e-3], "raw_v1_end": [1.004], "raw_v5_end": [0.4975],
    }

    def test_known_wake(self):
        figures = benchrun.wake_figures(self.RAW)
        self.assertAlmostEqual(figures["wake_us"], 140.0)
        self.assertAlmostEqual(figures["pg_err_pct"], 2.5)
        self.assertAlmostEqual(figures["settled_err_pct"], 0.5)
        self.assertAlmostEqual(figures["iin_peak_ma"], 3.5)

    def test_missing_rail_fails(self):
        raw = dict(self.RAW)
        del raw["raw_v5_end"]
        with self.assertRaises(benchrun.BenchError):
            benchrun.wake_figures(raw)


class RunNgspice(unittest.TestCase):
    def test_failed_operating_point_fails(self):
        with open(os.path.join(CASES, "nonconvergent.sp")) as handle:
            deck = handle.read()
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(benchrun.BenchError):
                benchrun.run_ngspice(deck, folder, "nonconvergent")


class IqFigures(unittest.TestCase):
    RAW = {
        "raw_i_vin": [12e-6], "raw_i_vka_analog": [1e-6], "raw_i_vka_logic": [0.04e-6],
        "raw_i_flop": [50e-9], "raw_seq_flops": [23.0], "raw_i_clock_buffer": [0.02e-6],
    }

    def test_sum_of_parts(self):
        figures = benchrun.iq_figures(self.RAW)
        # 23 flops at 50 nA each stand in for the clock current, beside the clock buffer
        self.assertAlmostEqual(figures["iq_flop_standin_ua"], 1.15)
        self.assertAlmostEqual(figures["iq_clock_buffer_ua"], 0.02)
        self.assertAlmostEqual(figures["iq_analog_ua"], 13.0)
        self.assertAlmostEqual(figures["iq_logic_ua"], 1.21)
        self.assertAlmostEqual(figures["iq_ua"], 14.21)

    def test_missing_clock_buffer_current_fails(self):
        raw = dict(self.RAW)
        del raw["raw_i_clock_buffer"]
        with self.assertRaises(benchrun.BenchError):
            benchrun.iq_figures(raw)

    def test_missing_flop_current_fails(self):
        raw = dict(self.RAW)
        del raw["raw_i_flop"]
        with self.assertRaises(benchrun.BenchError):
            benchrun.iq_figures(raw)

    def test_flop_current_of_wrong_sign_fails(self):
        raw = dict(self.RAW)
        raw["raw_i_flop"] = [-50e-9]
        with self.assertRaises(benchrun.BenchError):
            benchrun.iq_figures(raw)


class CountFlops(unittest.TestCase):
    NETLIST = (
        ".subckt witra_seq vka vss clk rst_n en\n"
        "X0 count.2 clk _012_ rst_n vka vss sg13g2_dfrbpq_1\n"
        "X1 _007_ _003_ _004_ vka vss sg13g2_nand2_1\n"
        "X2 ref_en clk _013_ rst_n vka vss sg13g2_dfrbpq_1\n"
        "X3 _008_ en vka vss sg13g2_inv_1\n"
        "X4 state.0 clk _014_ rst_n vka vss sg13g2_dfrbp_2\n"
        ".ends\n"
    )

    def test_known_count(self):
        self.assertEqual(benchrun.count_flops(self.NETLIST), 3)

    def test_netlist_without_flops_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.count_flops(".subckt witra_seq vka vss\n.ends\n")


class PdFigures(unittest.TestCase):
    def test_units(self):
        raw = {"raw_i_vin": [5e-8], "raw_v1_off": [2e-3], "raw_v5_off": [1e-4]}
        figures = benchrun.pd_figures(raw)
        self.assertAlmostEqual(figures["ipd_ua"], 0.05)
        self.assertAlmostEqual(figures["vout_1v0_off_mv"], 2.0)
        self.assertAlmostEqual(figures["vout_0v5_off_mv"], 0.1)

    def test_missing_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.pd_figures({"raw_i_vin": [5e-8]})


if __name__ == "__main__":
    unittest.main()
