# Shared block run tests

import tempfile
import unittest
from pathlib import Path
from unittest import mock

import test_measure  # noqa: F401  (puts benches on the path)

import block_cache  # noqa: E402
from blocks import Corner  # noqa: E402

HEADER = "* tt fref=800000000.0\n.include models.spice\n.temp 27\n.param vdd=1.8\n.param fref=800000000.0\n"
CELLS = "* The cells of bench loop\n.subckt keesh_inv in out vdd vss\n.ends keesh_inv\n"


class KeyTest(unittest.TestCase):
    def corner(self, folder, header=HEADER, cells=CELLS, fref=8e8):
        folder = Path(folder)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(cells)
        return Corner(str(folder / "header.spice"), str(folder / "cells.spice"), 1.8, fref, "tt")

    def test_same_blocks(self):
        """gives one key to runs that differ only in the header's fref and the bench's name"""
        print("block cache: keys of one corner")
        with tempfile.TemporaryDirectory() as one, tempfile.TemporaryDirectory() as two:
            first = block_cache.corner_key(self.corner(one), "segment")
            second = block_cache.corner_key(
                self.corner(two, HEADER.replace("800000000.0", "400000000.0")
                            .replace("* tt fref=400000000.0", "* tt temp=27"),
                            CELLS.replace("loop", "model")), "segment")
        self.assertEqual(first, second)

    def test_other_blocks(self):
        """gives new keys for another temperature, cell, clock or run"""
        with tempfile.TemporaryDirectory() as folder:
            base = block_cache.corner_key(self.corner(folder), "segment")
            keys = [block_cache.corner_key(self.corner(folder, HEADER.replace("27", "-40")),
                                           "segment"),
                    block_cache.corner_key(self.corner(folder, cells=CELLS + "x1 a b c d e\n"),
                                           "segment"),
                    block_cache.corner_key(self.corner(folder, fref=4e8), "segment"),
                    block_cache.corner_key(self.corner(folder), "regulation")]
        self.assertNotIn(base, keys)
        self.assertEqual(len(set(keys)), 4)


class SharedTest(unittest.TestCase):
    def test_runs_once(self):
        """runs a block once and hands the stored result and its folder to the next bench"""
        print("block cache: one run, two benches")
        calls = []

        def compute(folder):
            calls.append(folder)
            return {"delay_ps": 247.9}, 120.0

        with tempfile.TemporaryDirectory() as folder:
            corner = KeyTest.corner(None, folder)
            with mock.patch.object(block_cache, "CACHE", Path(folder) / "cache"):
                first = block_cache.shared(corner, "segment", Path(folder) / "a", compute)
                second = block_cache.shared(corner, "segment", Path(folder) / "b", compute)
        self.assertEqual(len(calls), 1)
        self.assertEqual(first[0], second[0])
        self.assertEqual((first[1], second[1]), (120.0, 0.0))
        self.assertEqual(first[2], second[2])
        self.assertTrue(second[2].endswith("/a"))

    def test_failed_run_is_not_stored(self):
        """stores nothing when the run fails, so the next bench runs it again"""
        def fail(folder):
            raise RuntimeError("no convergence")

        with tempfile.TemporaryDirectory() as folder:
            corner = KeyTest.corner(None, folder)
            with mock.patch.object(block_cache, "CACHE", Path(folder) / "cache"):
                with self.assertRaises(RuntimeError):
                    block_cache.shared(corner, "segment", Path(folder) / "a", fail)
                value = block_cache.shared(corner, "segment", Path(folder) / "b",
                                           lambda _: ({"delay_ps": 1.0}, 2.0))
        self.assertEqual(value[1], 2.0)


if __name__ == "__main__":
    unittest.main()
