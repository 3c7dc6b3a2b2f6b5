# Core supply split tests

import tempfile
import unittest
from pathlib import Path

import numpy as np

from test_measure import ROOT, write_wrdata

import core_run  # noqa: E402  (benches is on the path through test_measure)
from decks import BenchError  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

CORE = """* Small core
.subckt keesh_core in out vdd vss
xone in mid vdd vss keesh_inv
cw_mid mid vss 5f
xtwo mid out vdd vss keesh_inv
.ends keesh_core
"""


class SplitTest(unittest.TestCase):
    def test_ports_and_names(self):
        """gives each instance its own supply port, ahead of vss"""
        print("core split: two inverters")
        text, names = core_run.split_core(CORE)
        self.assertEqual(names, ["xone", "xtwo"])
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt keesh_core_split in out vdd_xone vdd_xtwo vss")
        self.assertIn("xone in mid vdd_xone vss keesh_inv", lines)
        self.assertIn("xtwo mid out vdd_xtwo vss keesh_inv", lines)
        self.assertEqual(lines[-1], ".ends keesh_core_split")

    def test_the_real_core(self):
        """splits the project's core with one port for each instance"""
        text, names = core_run.split_core((ROOT / "netlist" / "keesh_core.spice").read_text())
        print(f"core split: {len(names)} instances")
        self.assertIn("xfr", names)
        self.assertNotIn(" vdd ", text.replace(".subckt keesh_core_split", ""))

    def test_vdd_outside_an_instance(self):
        """fails on a device tied to vdd that no port would measure"""
        with self.assertRaises(BenchError):
            core_run.split_core(CORE.replace("cw_mid mid vss", "cw_mid mid vdd"))

    def test_no_core(self):
        """fails on a netlist without the core"""
        with self.assertRaises(BenchError):
            core_run.split_core(CORE.replace("keesh_core", "keesh_other"))


class BlockPowerTest(unittest.TestCase):
    def table(self, folder, one, two, total):
        waves = {"v(vdd_sense)": (np.array([0.0, 1e-8]), np.array([1.8, 1.8])),
                 "i(vdd)": (np.array([0.0, 1e-8]), np.array([total, total])),
                 "i(vxone)": (np.array([0.0, 1e-8]), np.array([one, one])),
                 "i(vxtwo)": (np.array([0.0, 1e-8]), np.array([two, two]))}
        path = Path(folder) / "run.dat"
        write_wrdata(path, waves, 1e-8)
        return read_table(path)

    def test_known_shares(self):
        """1 mA and 3 mA at 1.8 V are 1.8 and 5.4 mW, in that order"""
        print("block powers: 1.8 and 5.4 mW")
        with tempfile.TemporaryDirectory() as folder:
            powers = core_run.block_powers(self.table(folder, -1e-3, -3e-3, -4e-3),
                                           ["xone", "xtwo"], 2e-9, 8e-9)
        self.assertAlmostEqual(powers["xone"], 1.8, places=3)
        self.assertAlmostEqual(powers["xtwo"], 5.4, places=3)

    def test_shares_against_the_total(self):
        """fails when the blocks do not add up to what the supply delivers"""
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                core_run.block_powers(self.table(folder, -1e-3, -3e-3, -8e-3),
                                      ["xone", "xtwo"], 2e-9, 8e-9)

    def test_missing_column(self):
        """fails when a block's supply current was not saved"""
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                core_run.block_powers(self.table(folder, -1e-3, -3e-3, -4e-3),
                                      ["xone", "xthree"], 2e-9, 8e-9)


if __name__ == "__main__":
    unittest.main()
