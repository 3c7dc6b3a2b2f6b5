#!/usr/bin/env python3
# Keesh logic bench

import argparse
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "model" / "keesh_logic_bench"
RESET = ROOT / "benches" / "logic_reset.py"
FIGURES = {corner: ROOT / "tests" / "cases" / f"figures_measured_{corner}.txt"
           for corner in ("tt", "ss", "ff")}
BENCH_TIMEOUT_S = 300
RESET_TIMEOUT_S = 300


class LogicError(Exception):
    pass


def count(text, name, program):
    """The one count that a program prints as 'name = N'."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise LogicError(f"{program}: expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"{program}: {name} is '{values[0]}', not a count")
    return int(values[0])


def parse_bench(text):
    """Cases and failures of the logic bench, checked against its case lines."""
    cases = count(text, "cases", "keesh_logic_bench")
    failures = count(text, "failures", "keesh_logic_bench")
    verdicts = re.findall(r"^case \d+ \S+: (pass|FAIL)\b", text, re.M)
    if len(verdicts) != cases:
        raise LogicError(f"keesh_logic_bench: cases = {cases}, but {len(verdicts)} case lines")
    if verdicts.count("FAIL") != failures:
        raise LogicError(f"keesh_logic_bench: failures = {failures}, but "
                         f"{verdicts.count('FAIL')} cases marked FAIL")
    return cases, failures


def stream(command, label, timeout):
    """Run command, echo its output to stderr line by line, and return it."""
    print(f"logic: running {label}", file=sys.stderr, flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=ROOT)
    except OSError as error:
        raise LogicError(f"{label}: can't start ({error.strerror})") from None
    lines = []

    def echo():
        for line in process.stdout:
            lines.append(line)
            print(f"logic: {line.rstrip()}", file=sys.stderr, flush=True)

    # Read in a thread, so that a program that hangs without output still times out
    reader = threading.Thread(target=echo)
    reader.start()
    try:
        status = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise LogicError(f"{label} ran longer than {timeout} s") from None
    finally:
        reader.join()
    if status < 0:
        raise LogicError(f"{label} was killed by signal {-status}")
    if status != 0:
        raise LogicError(f"{label} ended with status {status}")
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the logic bench on three corners' figures and the reset test.")
    for corner, path in FIGURES.items():
        parser.add_argument(f"--{corner}", type=Path, default=path,
                            help=f"figures file of the {corner} corner")
    parser.add_argument("--bench", type=Path, default=BENCH, help="built keesh_logic_bench")
    parser.add_argument("--reset", type=Path, default=RESET, help="reset test script")
    args = parser.parse_args(argv)

    try:
        # Run the bench on the three corners
        for corner in FIGURES:
            if not getattr(args, corner).is_file():
                raise LogicError(f"{getattr(args, corner)}: no such figures file")
        if not args.bench.is_file():
            raise LogicError(f"{args.bench}: no such program (build it with make model)")
        command = [str(args.bench)]
        for corner in FIGURES:
            command += [f"--{corner}", str(getattr(args, corner).resolve())]
        cases, failures = parse_bench(stream(command, "keesh_logic_bench", BENCH_TIMEOUT_S))

        # Run the reset test
        if not args.reset.is_file():
            raise LogicError(f"{args.reset}: no such script")
        text = stream([sys.executable, str(args.reset)], "logic_reset", RESET_TIMEOUT_S)
        unknown = count(text, "reset_unknown_outputs", "logic_reset")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
