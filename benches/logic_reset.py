#!/usr/bin/env python3
# Keesh logic reset test

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "rtl" / "keesh_logic_reset_tb.sv"
DESIGN = ROOT / "rtl" / "keesh_logic.sv"
FIGURE = "reset_unknown_outputs"
TIMEOUT_S = 120


class ResetError(Exception):
    pass


def parse(text):
    """The figure the testbench prints once at its end; anything else is an error."""
    values = re.findall(rf"^{FIGURE} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise ResetError(f"expected one line '{FIGURE} = N' in the simulation output, "
                         f"found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise ResetError(f"{FIGURE} is '{values[0]}', not a count")
    count = int(values[0])
    if count > 20:
        raise ResetError(f"{FIGURE} = {count}, but the logic has only 20 output bits")
    return count


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetError(f"{name} is not on PATH")
    return path


def run(design, folder):
    """Build the reset testbench around design in folder, run it and return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "keesh_logic_reset_tb.vvp"
    image.unlink(missing_ok=True)

    # build
    print(f"logic_reset: building {design.name} in {folder}", file=sys.stderr, flush=True)
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(design),
                            str(TESTBENCH)], capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed ({build.returncode}):\n{build.stdout}{build.stderr}")

    # simulate
    print("logic_reset: running", file=sys.stderr, flush=True)
    try:
        result = subprocess.run([tool("vvp"), "-N", str(image)], capture_output=True,
                                text=True, cwd=folder, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ResetError(f"vvp ran longer than {TIMEOUT_S} s") from None
    (folder / "keesh_logic_reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"vvp ended with status {result.returncode}:\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic's reset test in Icarus.")
    parser.add_argument("--design", type=Path, default=DESIGN,
                        help="SystemVerilog source of keesh_logic")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")),
                        help="working folder")
    args = parser.parse_args(argv)
    try:
        if not args.design.is_file():
            raise ResetError(f"{args.design}: no such file")
        text = run(args.design.resolve(), args.folder.resolve())
        count = parse(text)
    except (ResetError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith(("reset_failures", "samples", "unknown_samples")):
            print(f"logic_reset: {line}", file=sys.stderr)
    print(f"{FIGURE} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
