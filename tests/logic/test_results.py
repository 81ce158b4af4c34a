import tempfile
import unittest
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from camber.logic import CASES, case_names, listed_misses, read_reset_log, read_results

CASE_NAMES = ("codes", "wake", "reset")


def results_file(folder, body):
    path = Path(folder) / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def passed(name):
    return f'<testcase name="{name}" classname="cases"/>'


class CocotbResults(unittest.TestCase):
    def test_all_passed(self):
        with tempfile.TemporaryDirectory() as folder:
            path = results_file(folder, "".join(passed(name) for name in CASE_NAMES))
            self.assertEqual(read_results(path, CASE_NAMES), ([], []))

    def test_failure_error_and_skip_each_count(self):
        body = (
            '<testcase name="codes" classname="cases"><failure message="code 511, model gives 512"/></testcase>'
            '<testcase name="wake" classname="cases"><error message="crash"/></testcase>'
            '<testcase name="reset" classname="cases"><skipped/></testcase>'
        )
        with tempfile.TemporaryDirectory() as folder:
            failed, _ = read_results(results_file(folder, body), CASE_NAMES)
        self.assertEqual(sorted(failed), sorted(CASE_NAMES))

    def test_case_that_did_not_run_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            failed, missing = read_results(results_file(folder, passed("codes") + passed("reset")), CASE_NAMES)
        self.assertEqual((failed, missing), (["wake"], ["wake"]))

    def test_unexpected_failing_case_counts(self):
        body = "".join(passed(name) for name in CASE_NAMES)
        body += '<testcase name="Test Error" classname="cases"><failure/></testcase>'
        with tempfile.TemporaryDirectory() as folder:
            failed, _ = read_results(results_file(folder, body), CASE_NAMES)
        self.assertEqual(failed, ["Test Error"])

    def test_truncated_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "results.xml"
            path.write_text('<testsuites><testsuite name="all"><testcase name="codes"')
            with self.assertRaises(ElementTree.ParseError):
                read_results(path, CASE_NAMES)


class ResetLog(unittest.TestCase):
    PASSING = "".join(f"CASE en_{en}_cmp_{cmp} pass\n" for en in "01z" for cmp in "01z") + "reset: 9 passed, 0 failed\n"

    def test_passing_log(self):
        self.assertEqual(read_reset_log(self.PASSING), ((9, 0), [], 0))

    def test_failed_case_is_named(self):
        log = (
            "FAIL at 7471.8 ns, en z cmp 0, at reset: aon is x\nFAIL en z cmp 0: 34 unknown outputs among aon\n"
            "CASE en_z_cmp_0 fail\nCASE en_0_cmp_0 pass\nreset: 1 passed, 1 failed\n"
        )
        self.assertEqual(read_reset_log(log), ((1, 1), ["en_z_cmp_0"], 0))

    def test_count_against_cases(self):
        self.assertEqual(read_reset_log("CASE en_0_cmp_0 pass\nreset: 2 passed, 0 failed\n")[2], 1)

    def test_missing_count_fails(self):
        self.assertEqual(read_reset_log("FAIL timeout\n"), (None, [], 1))
        self.assertEqual(read_reset_log(""), (None, [], 1))

    def test_garbled_count_fails(self):
        counts, _, unnamed = read_reset_log("reset: 9 passed\n")
        self.assertIsNone(counts)
        self.assertGreaterEqual(unnamed, 1)

    def test_unread_line_fails(self):
        self.assertEqual(read_reset_log("VCD warning: no dump\n" + self.PASSING)[2], 1)

    def test_no_case_run_fails(self):
        self.assertEqual(read_reset_log("reset: 0 passed, 0 failed\n")[2], 1)


class ListedMisses(unittest.TestCase):
    def test_reason_required(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "misses.txt"
            path.write_text("reset:en_z_cmp_0\n")
            with self.assertRaises(ValueError):
                listed_misses(path)

    def test_bench_prefix_required(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "misses.txt"
            path.write_text("en_z_cmp_0 undriven en\n")
            with self.assertRaises(ValueError):
                listed_misses(path)

    def test_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "misses.txt"
            path.write_text("# note\nreset:en_z_cmp_0 undriven en\n")
            self.assertEqual(listed_misses(path), {"reset:en_z_cmp_0": "undriven en"})


class CaseNames(unittest.TestCase):
    def test_decorated_coroutines_only(self):
        source = (
            "import cocotb\n"
            "@cocotb.test(timeout_time=1)\nasync def first(dut):\n    pass\n"
            "@cocotb.test\nasync def second(dut):\n    pass\n"
            "async def helper(dut):\n    pass\n"
        )
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cases.py"
            path.write_text(source)
            self.assertEqual(case_names(path), ["first", "second"])

    def test_bench_has_its_cases(self):
        self.assertGreaterEqual(len(case_names(CASES)), 8)


if __name__ == "__main__":
    unittest.main()
