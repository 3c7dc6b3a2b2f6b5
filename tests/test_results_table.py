# Results table tests

import io
import json
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

CONFIG = """
[[bench]]
name = "cell"
command = "true"

[[spec]]
name = "cell_step"
figure = "cell.step_rise_ps"
max = 90
unit = "ps"

[[spec]]
name = "static_phase_error"
figure = "lockpoint.phase_error_ps"
min = -20
max = 20
unit = "ps"
"""


def item(name, status, text, pending=None):
    entry = {"name": name, "status": status, "text": text}
    if pending:
        entry["pending"] = pending
    return entry


class TableTest(unittest.TestCase):
    def table(self, items):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "keesh.toml"
            config.write_text(CONFIG)
            report = Path(folder) / "report.json"
            report.write_text(json.dumps({"checks": {"spec": {"items": items}}}))
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = results_table.main([str(report), "--config", str(config)])
            return status, out.getvalue(), err.getvalue()

    def test_sources(self):
        """names a leaf bench's figure schematic and a row with no bench not built"""
        print("results_table: sources of a leaf row and of a missing bench", flush=True)
        status, out, _ = self.table([
            item("cell_step", "pass", "64.9 ps (at most 90) at tt"),
            item("static_phase_error", "fail", "there is no [[bench]] named lockpoint yet",
                 pending="not built yet")])
        self.assertEqual(status, 0)
        lines = out.splitlines()
        self.assertEqual(lines[2], "| cell_step | at most 90 ps | 64.9 ps (at most 90) at tt | "
                                   "schematic | met |")
        self.assertEqual(lines[3], "| static_phase_error | -20 to 20 ps | there is no [[bench]] "
                                   "named lockpoint yet | not built | missed (pending) |")

    def test_unknown_row(self):
        """fails on a row that no configuration holds"""
        print("results_table: a row in no configuration", flush=True)
        status, _, err = self.table([item("unknown_row", "pass", "1")])
        self.assertEqual(status, 1)
        self.assertIn("unknown_row", err)

    def test_no_items(self):
        """fails on a report without spec items"""
        print("results_table: a report with no spec items", flush=True)
        status, _, err = self.table([])
        self.assertEqual(status, 1)
        self.assertIn("no spec items", err)


if __name__ == "__main__":
    unittest.main()
