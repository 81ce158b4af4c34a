import json
import unittest

from camber.flow import CORNERS, ROUTER_METRIC, ReportError, read_figures, router_errors, worst


class ReadFigures(unittest.TestCase):
    def test_read(self):
        self.assertEqual(read_figures("setup = 1.5\nnoise 3\nhold = -0.2\n", ["setup", "hold"]), {"setup": 1.5, "hold": -0.2})

    def test_missing(self):
        with self.assertRaises(ReportError):
            read_figures("setup = 1.5\n", ["setup", "hold"])

    def test_twice(self):
        with self.assertRaises(ReportError):
            read_figures("setup = 1.5\nsetup = 1.4\n", ["setup"])

    def test_not_finite(self):
        for value in ("nan", "inf", "-inf"):
            with self.assertRaises(ReportError):
                read_figures(f"setup = {value}\n", ["setup"])

    def test_garbled(self):
        with self.assertRaises(ReportError):
            read_figures("setup = 1.5.2\n", ["setup"])


class Router(unittest.TestCase):
    def test_read(self):
        self.assertEqual(router_errors(json.dumps({ROUTER_METRIC: 3})), 3)

    def test_missing_metric(self):
        with self.assertRaises(ReportError):
            router_errors("{}")

    def test_unreadable(self):
        with self.assertRaises(ReportError):
            router_errors('{"detailed')


class Worst(unittest.TestCase):
    def test_either_order(self):
        first, second = CORNERS
        self.assertEqual(worst({f"setup_slack_{first}_ns": 0.5, f"setup_slack_{second}_ns": 2.0}, "setup"), 0.5)
        self.assertEqual(worst({f"setup_slack_{first}_ns": 2.0, f"setup_slack_{second}_ns": 0.5}, "setup"), 0.5)


if __name__ == "__main__":
    unittest.main()
