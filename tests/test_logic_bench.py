# Logic bench script tests

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

SCRIPT = ROOT / "benches" / "logic.py"

BENCH_OUTPUT = """figures tt: tt.txt
figures ss: ss.txt
figures ff: ff.txt
case 1 cold_start_400_tt: pass (lock_held 1, lock_time_us 1.700)
case 2 noisy_rail_0_tt: FAIL (first lock at update 93) failed: lock asserted on a rail
case 3 toggling_early_tt: pass (first lock at update -1)
cases = 3
failures = 1
"""


def program(folder, name, body):
    """An executable Python stand-in for a program."""
    path = folder / name
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    path.chmod(0o755)
    return path


def printing(text, status=0):
    return f"sys.stdout.write({text!r})\nsys.exit({status})"


class ParseTest(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(logic.parse_bench(BENCH_OUTPUT), (3, 1))

    def test_garbled(self):
        for text in [BENCH_OUTPUT.replace("cases = 3", "cases = x"),
                     BENCH_OUTPUT.replace("failures = 1", "failures ="),
                     BENCH_OUTPUT.replace("cases = 3", "cases = 4"),
                     BENCH_OUTPUT.replace("failures = 1", "failures = 0"),
                     BENCH_OUTPUT + "cases = 3\n",
                     "segmentation fault\n"]:
            with self.subTest(text=text[-40:]), self.assertRaises(logic.LogicError):
                logic.parse_bench(text)


class RunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        self.bench = program(self.path, "bench", printing(BENCH_OUTPUT))
        self.reset = program(self.path, "reset.py", printing("reset_unknown_outputs = 2\n"))

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, bench=None, reset=None):
        print(f"  logic.py with {Path(bench or self.bench).name} and "
              f"{Path(reset or self.reset).name}", file=sys.stderr, flush=True)
        return subprocess.run([sys.executable, str(SCRIPT), "--bench", str(bench or self.bench),
                               "--reset", str(reset or self.reset)], capture_output=True,
                              text=True)

    def test_known_answer(self):
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "failures = 1\ncases = 3\nreset_unknown_outputs = 2\n")
        self.assertIn("logic: case 2 noisy_rail_0_tt: FAIL", result.stderr)

    def test_missing_bench(self):
        result = self.run_script(bench=self.path / "none")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such program", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_reset(self):
        result = self.run_script(reset=self.path / "none.py")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such script", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_crash(self):
        crashing = program(self.path, "crashing", "import os, signal\n"
                           "print('case 1 cold_start_400_tt: pass', flush=True)\n"
                           "os.kill(os.getpid(), signal.SIGSEGV)")
        result = self.run_script(bench=crashing)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("killed by signal", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_failed_case_run(self):
        broken = program(self.path, "broken", printing(BENCH_OUTPUT, status=1))
        result = self.run_script(bench=broken)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("status 1", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_garbled_output(self):
        garbled = program(self.path, "garbled", printing("cases = 3\nfailures = none\n"))
        result = self.run_script(bench=garbled)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_silent_reset(self):
        silent = program(self.path, "silent.py", printing("reset test ran\n"))
        result = self.run_script(reset=silent)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("found 0", result.stderr)
        self.assertEqual(result.stdout, "")

    @unittest.skipUnless(os.access(logic.BENCH, os.X_OK), "build/model/keesh_logic_bench not built")
    def test_design(self):
        """runs every case on the measured figures; the misses are the listed ones"""
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, f"failures = {len(LISTED_MISSES)}\ncases = 35\n"
                                        "reset_unknown_outputs = 0\n")
        failed = re.findall(r"^logic: case \d+ (\S+): FAIL", result.stderr, re.M)
        self.assertEqual(failed, LISTED_MISSES)


# cases that fail on the measured figures: none since the ss master has a lock point at 800 MHz
# (the seven ss cases listed here before pass on the figures measured by make figures)
LISTED_MISSES = []


if __name__ == "__main__":
    unittest.main()
