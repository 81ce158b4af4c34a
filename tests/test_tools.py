import os
import unittest
from pathlib import Path
from tempfile import TemporaryDirectory
from unittest import mock

from camber import run, tools
from camber.corners import header, resolve


class ExtractedArray(unittest.TestCase):
    def test_missing_array_is_refused_not_replaced_by_the_schematic(self):
        with TemporaryDirectory() as folder, mock.patch.object(tools, "EXTRACTED_ARRAY", Path(folder) / "cdac.spice"):
            with self.assertRaises(tools.Missing) as caught:
                run.cells_text()
        self.assertIn("make core", str(caught.exception))

    def test_present_array_stands_in_for_the_schematic(self):
        with TemporaryDirectory() as folder:
            extracted = Path(folder) / "cdac.spice"
            extracted.write_text(".subckt cdac\n.ends\n")
            with mock.patch.object(tools, "EXTRACTED_ARRAY", extracted):
                text = run.cells_text()
        self.assertIn(str(extracted), text)
        self.assertNotIn("spice/cdac.spice", text)

    def test_deck_without_the_array_needs_none(self):
        with TemporaryDirectory() as folder, mock.patch.object(tools, "EXTRACTED_ARRAY", Path(folder) / "cdac.spice"):
            text = run.cells_text(array=False)
        self.assertNotIn("cdac", text)
        self.assertIn("latch.spice", text)

    def test_decks_that_place_the_array(self):
        self.assertTrue(run.places_array("* x\nXarray xp xn sp sn p8 vss cdac\n"))
        self.assertTrue(run.places_array(".include /a/spice/sar_adc.spice\n"))
        self.assertFalse(run.places_array("* an array of four latches\nXlatch a b clk en ibias p n vdd 0 latch\n"))


class ToolsAndKit(unittest.TestCase):
    def test_missing_tool_is_named(self):
        with self.assertRaises(tools.Missing) as caught:
            tools.need_tools("nokit-spice")
        self.assertEqual(str(caught.exception), "nokit-spice is not installed or not on PATH")

    def test_unset_kit_is_named(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": ""}):
            with self.assertRaises(tools.Missing) as caught:
                header(resolve("tt"))
        self.assertIn("PDK_ROOT is not set", str(caught.exception))

    def test_wrong_kit_folder_is_named(self):
        with TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
            with self.assertRaises(tools.Missing) as caught:
                tools.need_kit("magic")
        self.assertIn("holds no sky130A magic", str(caught.exception))

    def test_command_prints_one_line_and_exits_2(self):
        with mock.patch("sys.stderr") as stderr:
            code = tools.main(["nokit-spice"])
        self.assertEqual(code, 2)
        written = "".join(call.args[0] for call in stderr.write.call_args_list)
        self.assertEqual(written.count("\n"), 1)
        self.assertTrue(written.startswith("error: nokit-spice"))


if __name__ == "__main__":
    unittest.main()
