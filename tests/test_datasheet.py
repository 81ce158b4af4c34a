import tempfile
import unittest
from pathlib import Path

from camber.datasheet import DatasheetError, read_values, worst


class WorstTest(unittest.TestCase):
    def test_upper_limit_either_order(self):
        self.assertEqual(worst([0.3, 0.9], limit_max=1.0), 0.9)
        self.assertEqual(worst([0.9, 0.3], limit_max=1.0), 0.9)

    def test_lower_limit_either_order(self):
        self.assertEqual(worst([57.0, 55.5], limit_min=55.0), 55.5)
        self.assertEqual(worst([55.5, 57.0], limit_min=55.0), 55.5)

    def test_window_picks_the_side_nearer_its_limit(self):
        self.assertEqual(worst([-4.6, 4.8], limit_min=-12.0, limit_max=12.0), 4.8)
        self.assertEqual(worst([-9.0, 4.8], limit_min=-12.0, limit_max=12.0), -9.0)

    def test_no_values(self):
        with self.assertRaises(DatasheetError):
            worst([], limit_max=1.0)


class ValuesTest(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(DatasheetError):
                read_values(Path(folder))

    def test_garbled_value(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "values.csv").write_text("row,where,value,unit,netlist\nstatic,tt,0.3x,LSB,schematic\n")
            with self.assertRaises(DatasheetError):
                read_values(Path(folder))

    def test_rows_read(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "values.csv").write_text(
                "row,where,value,unit,netlist\nstatic,tt,0.38,LSB,schematic\nstatic,ss_hot,0.41,LSB,schematic\n"
            )
            rows = read_values(Path(folder))
            self.assertEqual([value for _, value, _ in rows["static"]], [0.38, 0.41])


if __name__ == "__main__":
    unittest.main()
