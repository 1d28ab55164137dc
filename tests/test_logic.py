# Tests of the logic bench's readers
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import logic  # noqa: E402

CASE = """logic: lock_n8 N 8, seed 11, reset released at 110.000 ns
logic: lock_n8 ok: lock asserted within 40 us of reset
logic: lock_n8 FAIL: phase error within 100 ps for 64 cycles
logic: lock_n8 ok: lock held for 6.0 us without loss
logic: lock_n12 FAIL: another case's line
logic: lock_n8 FAIL: K Ii/N at 1.300 of the value T sets
logic: lock_n8 end: 4 checks, 2 failures, 34.21 us simulated
"""


class ReadCase(unittest.TestCase):
    def test_counts_checks_and_failures_of_its_own_case(self):
        result = logic.read_case(CASE, "lock_n8")
        self.assertTrue(result["ended"])
        self.assertEqual(result["checks"], 4)
        self.assertEqual(result["failed"], ["phase error within 100 ps for 64 cycles",
                                            "K Ii/N at 1.300 of the value T sets"])

    def test_a_case_without_its_end_line_has_not_ended(self):
        text = CASE.replace("logic: lock_n8 end: 4 checks, 2 failures, 34.21 us simulated\n", "")
        result = logic.read_case(text, "lock_n8")
        self.assertFalse(result["ended"])
        self.assertEqual(len(result["failed"]), 2)

    def test_a_name_that_is_a_prefix_of_another_is_kept_apart(self):
        text = "logic: lock ok: a\nlogic: lock end: 1 checks, 0 failures, 1.00 us simulated\n"
        self.assertEqual(logic.read_case(text + CASE, "lock")["checks"], 1)

    def test_an_end_line_that_disagrees_with_the_checks_raises(self):
        with self.assertRaises(logic.BenchError):
            logic.read_case(CASE.replace("4 checks, 2 failures", "4 checks, 1 failures"), "lock_n8")
        with self.assertRaises(logic.BenchError):
            logic.read_case(CASE.replace("4 checks, 2 failures", "5 checks, 2 failures"), "lock_n8")

    def test_two_end_lines_or_no_check_raise(self):
        with self.assertRaises(logic.BenchError):
            logic.read_case(CASE + "logic: lock_n8 end: 4 checks, 2 failures, 1.00 us simulated\n", "lock_n8")
        with self.assertRaises(logic.BenchError):
            logic.read_case("logic: x end: 0 checks, 0 failures, 1.00 us simulated\n", "x")

    def test_empty_output_has_not_ended(self):
        result = logic.read_case("", "lock_n8")
        self.assertFalse(result["ended"])
        self.assertEqual(result["checks"], 0)


class ReadReset(unittest.TestCase):
    def test_reads_the_count(self):
        self.assertEqual(logic.read_reset("reset: asserted\nreset: unknown_outputs 14\n"), 14)
        self.assertEqual(logic.read_reset("reset: unknown_outputs 0\n"), 0)

    def test_missing_garbled_or_repeated_count_raises(self):
        for text in ("", "reset: unknown_outputs\n", "reset: unknown_outputs x3\n",
                     "reset: unknown_outputs 1\nreset: unknown_outputs 1\n"):
            with self.assertRaises(logic.BenchError):
                logic.read_reset(text)


STAT = """
2.27. Printing statistics.
     3611 cells
      232   $_DFFE_PN0P_
       21   $_DFFE_PN1P_
        3   $_DFF_NN0_
       49   $_DFF_PN0_
     1074   $_NAND_
"""


class ReadFlops(unittest.TestCase):
    def test_flops_with_an_asynchronous_reset_or_set(self):
        self.assertEqual(logic.read_flops(STAT), (305, 0))

    def test_flops_without_reset_are_counted(self):
        text = STAT + "\n3. Printing statistics.\n        7   $_DFF_P_\n        2   $_DFFE_PP_\n" \
                      "        4   $_SDFF_PN0_\n        5   $_DFF_PN0_\n"
        self.assertEqual(logic.read_flops(text), (18, 13))

    def test_no_statistics_or_no_flop_raises(self):
        with self.assertRaises(logic.BenchError):
            logic.read_flops("")
        with self.assertRaises(logic.BenchError):
            logic.read_flops("Printing statistics.\n     10   $_NAND_\n")


class Params(unittest.TestCase):
    def lines(self, name):
        rows = {}
        for line in logic.params_text(name).splitlines():
            words = line.split()
            if words[0].startswith("#"):
                continue
            for w in words[1:]:
                float(w)
            key = words[0] if words[0] != "ring_f" else "ring_f %s" % words[1]
            self.assertNotIn(key, rows)
            rows[key] = [float(w) for w in words[1:]]
        return rows

    def test_every_set_is_plain_numbers_with_all_bands(self):
        for name in logic.SETS:
            rows = self.lines(name)
            self.assertEqual(sum(1 for k in rows if k.startswith("ring_f ")), 64)
            for key, _ in logic.COMMON:
                self.assertIn(key, rows)

    def test_the_leak_set_replaces_the_leakage_only(self):
        nominal, leak = self.lines("nominal"), self.lines("leak")
        self.assertEqual(leak["lf_i_leak"], [1.6e-6])
        self.assertEqual(nominal["lf_i_leak"], [1e-9])
        del nominal["lf_i_leak"], leak["lf_i_leak"]
        self.assertEqual(nominal, leak)

    def test_nominal_band_40_crosses_800_mhz_near_mid_range(self):
        row = self.lines("nominal")["ring_f 40"]
        f = dict(zip(row[1::2], row[2::2]))
        self.assertLess(f[0.65], 800e6)
        self.assertGreater(f[1.05], 800e6)

    def test_gain_sets_span_six_to_one(self):
        lo, hi = self.lines("gain_low")["ring_f 40"], self.lines("gain_high")["ring_f 40"]
        k_lo = (lo[2 * 5] - lo[2 * 3]) / 0.4
        k_hi = (hi[2 * 5] - hi[2 * 3]) / 0.4
        self.assertAlmostEqual(k_hi / k_lo, 6.0, delta=0.3)

    def test_every_case_names_a_set(self):
        for name, params, args in logic.CASES:
            self.assertIn(params, logic.SETS)
        self.assertEqual(len({c[0] for c in logic.CASES}), len(logic.CASES))


if __name__ == "__main__":
    unittest.main()
