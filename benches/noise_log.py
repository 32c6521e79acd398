#!/usr/bin/env python3
"""Refuses a .noise run that KLU solved, since KLU breaks .noise."""

import os
import re
import sys
from pathlib import Path


class BadRun(Exception):
    """The noise run cannot be trusted."""


def check(text):
    """The input-referred noise in uV, from a log that names the SPARSE solver."""
    if not re.search(r"Using SPARSE [\d.]+ as Direct Linear Solver", text):
        raise BadRun("the log does not name the SPARSE solver, so .noise may have run on KLU")
    if re.search(r"(?i)using KLU", text):
        raise BadRun("the log names KLU")
    match = re.search(r"(?m)^input_noise_uv\s*=\s*(\S+)", text)
    if not match:
        raise BadRun("no input_noise_uv in the log")
    try:
        value = float(match[1])
    except ValueError:
        raise BadRun(f"input_noise_uv = {match[1]} is not a number") from None
    if not value > 0:
        raise BadRun(f"input_noise_uv = {value} is not positive")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.exists():
        raise BadRun(f"{log} is missing")
    value = check(log.read_text())
    print(f"solver_sparse = 1")
    print(f"noise_estimate_uv = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BadRun as error:
        print(f"noise_log: {error}", file=sys.stderr)
        sys.exit(1)
