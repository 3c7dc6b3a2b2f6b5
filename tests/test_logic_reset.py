# Logic reset test script tests

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset  # noqa: E402

SCRIPT = ROOT / "benches" / "logic_reset.py"
UNKNOWN = ROOT / "tests" / "cases" / "keesh_logic_unknown.sv"


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                          text=True, env=env)


class ParseTest(unittest.TestCase):
    def test_count(self):
        text = "samples = 4962\nreset_failures = 0\nreset_unknown_outputs = 3\n"
        self.assertEqual(logic_reset.parse(text), 3)

    def test_missing(self):
        with self.assertRaises(logic_reset.ResetError):
            logic_reset.parse("timeout at 20000000\nreset_failures = 1\n")

    def test_garbled(self):
        for text in ["reset_unknown_outputs = x\n", "reset_unknown_outputs = -1\n",
                     "reset_unknown_outputs = 2.5\n", "reset_unknown_outputs = 21\n",
                     "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
                     "reset_unknown_outputs =\n"]:
            with self.subTest(text=text), self.assertRaises(logic_reset.ResetError):
                logic_reset.parse(text)


class RunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_design(self):
        result = run_script("--folder", str(self.path))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "reset_unknown_outputs = 0\n")

    def test_known_unknowns(self):
        result = run_script("--design", str(UNKNOWN), "--folder", str(self.path))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "reset_unknown_outputs = 6\n")

    def test_build_failure(self):
        broken = self.path / "broken.sv"
        broken.write_text(UNKNOWN.read_text().replace("endmodule", ""))
        result = run_script("--design", str(broken), "--folder", str(self.path))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog failed", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_crash(self):
        crashing = self.path / "crashing.sv"
        crashing.write_text(UNKNOWN.read_text().replace(
            "initial #3 read_low = 1'b0;", "initial #3 $fatal(1, \"deliberate crash\");"))
        result = run_script("--design", str(crashing), "--folder", str(self.path))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_no_figure(self):
        silent = self.path / "silent.sv"
        silent.write_text(UNKNOWN.read_text().replace("assign lock         = 1'b1;",
                                                      "assign lock         = 1'b0;"))
        result = run_script("--design", str(silent), "--folder", str(self.path))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("found 0", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_icarus(self):
        result = run_script("--folder", str(self.path), env={"PATH": self.folder.name})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog is not on PATH", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_design(self):
        result = run_script("--design", str(self.path / "none.sv"), "--folder", str(self.path))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
