#!/usr/bin/env python3
"""Band order at the analog top from the order bench's log"""

import math
import re
import sys
from pathlib import Path

CODES = 32
LINE = re.compile(r"^dac_order code (\S+) supply (\S+)\s*$", re.M)


class OrderError(Exception):
    pass


def read_levels(log):
    """The IP's supply current in A by band code, from one line a code."""
    levels = {}
    for code_text, level_text in LINE.findall(log):
        try:
            code, level = int(float(code_text)), float(level_text)
        except ValueError:
            raise OrderError(f"the log's line for code {code_text} does not read as numbers") from None
        if not math.isfinite(level):
            raise OrderError(f"the log printed a supply current of {level} at code {code}")
        if code in levels:
            raise OrderError(f"the log printed code {code} twice")
        levels[code] = level
    missing = sorted(set(range(CODES)) - set(levels))
    if missing or len(levels) != CODES:
        raise OrderError(f"the log has no supply current for codes {missing}" if missing else "the log has codes out of range")
    return levels


def smallest_step(levels):
    """The smallest rise of the supply current from one code to the next, over the mean rise from code 0 to 31."""
    mean = (levels[CODES - 1] - levels[0]) / (CODES - 1)
    if not mean > 0:
        raise OrderError(f"the supply current does not rise from code 0 to {CODES - 1} "
                         f"({levels[0] * 1e6:g} to {levels[CODES - 1] * 1e6:g} uA)")
    steps = [(levels[code + 1] - levels[code], code) for code in range(CODES - 1)]
    step, code = min(steps)
    return step / mean, code, mean


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: dac_order.py RUN_LOG")
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise OrderError(f"no log {path}")
        ratio, code, mean = smallest_step(read_levels(path.read_text()))
    except OrderError as error:
        sys.exit(f"error: {error}")
    print(f"mean_step_ua = {mean * 1e6:.6g}")
    print(f"worst_step_code = {code}")
    print(f"order_step_lsb = {ratio:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
