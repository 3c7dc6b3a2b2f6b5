# Deck part tests

import unittest

import test_measure  # noqa: F401  (puts benches on the path)

import blocks  # noqa: E402
import decks  # noqa: E402
from decks import BenchError  # noqa: E402

CLEAN_LOG = """Circuit: Keesh regulation run
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
Reference value :  1.25000e-08
No. of Data Rows : 41230
"""


class LogTest(unittest.TestCase):
    def test_clean_run(self):
        """passes a log with no trouble and exit code 0"""
        self.assertEqual(decks.log_trouble(CLEAN_LOG, 0), [])

    def test_aborted_run(self):
        """fails a run that ngspice aborted, and one that stopped on a time step"""
        for line in ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
                     "Transient run aborted", "Error: no such vector v(xfr.o0)",
                     "Fatal error: could not find a valid modelname"):
            trouble = decks.log_trouble(CLEAN_LOG + line + "\n", 0)
            self.assertEqual(trouble, [line], line)

    def test_exit_code_alone(self):
        """fails a run that left a clean log but a non-zero exit code"""
        self.assertEqual(decks.log_trouble(CLEAN_LOG, 1), ["exit code 1"])

    def test_singular_matrix_cleared_by_gmin(self):
        """passes a singular first try that gmin stepping then solved"""
        log = CLEAN_LOG + "Warning: singular matrix:  check nodes x1.a\nGmin stepping completed\n"
        self.assertEqual(decks.log_trouble(log, 0), [])
        log = CLEAN_LOG + "Warning: singular matrix:  check node x.pg\nNote: Source stepping completed\n"
        self.assertEqual(decks.log_trouble(log, 0), [])
        self.assertEqual(len(decks.log_trouble(CLEAN_LOG + "Warning: singular matrix\n", 0)), 1)

    def test_transient_operating_point(self):
        """fails a run whose operating point came from the transient form, which ignores .ic"""
        log = (CLEAN_LOG + "Warning: singular matrix:  check node x.ramp\n"
               "Warning: source stepping failed\nNote: Transient op started\n"
               "Note: Transient op finished successfully\n")
        trouble = decks.log_trouble(log, 0)
        self.assertIn("Note: Transient op started", trouble)
        self.assertIn("Warning: singular matrix:  check node x.ramp", trouble)


class InstanceTest(unittest.TestCase):
    def test_ports_by_name(self):
        """joins ports by name and renames the ones given"""
        line = decks.instance("rx", "keesh_rx", inp="ck_p", inn="ck_n", out="ref", outb="refb",
                              vss="0")
        self.assertEqual(line, "xrx ck_p ck_n ref refb vdd 0 keesh_rx")

    def test_unknown_port_and_cell(self):
        """fails on a port the cell lacks and on a cell that does not exist"""
        with self.assertRaises(BenchError):
            decks.instance("rx", "keesh_rx", clock="ck_p")
        with self.assertRaises(BenchError):
            decks.instance("x", "keesh_nothing")



class CodeLevelsTest(unittest.TestCase):
    def test_code_35(self):
        """sets tap 1 and fine code 3 in the register and in every bank, inner nodes inverted"""
        print("code levels: code 35 in the core")
        levels = blocks.code_levels(35, ("a", "b"), prefix="xcore.")
        self.assertEqual([levels[f"xcore.sd{k}"] for k in range(3)], [0, 1, 0])
        self.assertEqual([levels[f"xcore.fd{bit}"] for bit in range(5)], [1, 1, 0, 0, 0])
        self.assertEqual([levels[f"xcore.xcode.r{bit}"] for bit in range(5, 9)], [0, 1, 1, 1])
        self.assertEqual(levels["xcore.xcode.xreg_s1.mid"], 0)
        for segment in ("a", "b"):
            self.assertEqual(levels[f"xcore.x{segment}.xcoarse.s1"], 1)
            self.assertEqual(levels[f"xcore.x{segment}.xcoarse.xr1.qk"], 0)
            self.assertEqual(levels[f"xcore.x{segment}.d1"], 1)
            self.assertEqual(levels[f"xcore.x{segment}.xcoarse.xr22.mid"], 0)
            self.assertEqual(levels[f"xcore.x{segment}.d2"], 0)
        self.assertNotIn("xcore.xs.d0", levels)

    def test_nodeset(self):
        """writes the master deck's levels as fractions of the supply"""
        text = blocks.code_nodeset(32, ("a",))
        self.assertTrue(text.startswith(".nodeset "))
        self.assertIn("v(sd1)={1*vdd}", text)
        self.assertIn("v(sd0)={0*vdd}", text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
