#!/usr/bin/env python3
"""Major-carry step of the band DAC from the block bench's log"""

import math
import re
import sys
from pathlib import Path

CODES = (0, 15, 16, 31)


class StepError(Exception):
    pass


def printed(log, name):
    """The one value that the log prints under a name, as ngspice's print writes it."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise StepError(f"the log printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise StepError(f"the log printed '{found[0]}' for {name}") from None
    if not math.isfinite(value):
        raise StepError(f"the log printed {name} = {value}")
    return value


def carry_step(currents):
    """The step from code 15 to 16 in LSB, an LSB being the mean step from code 0 to 31."""
    lsb = (currents[31] - currents[0]) / 31
    if not lsb > 0:
        raise StepError(f"the band current does not rise from code 0 to 31 ({currents[0]:g} to {currents[31]:g} uA)")
    return (currents[16] - currents[15]) / lsb


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: carry_step.py RUN_LOG")
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise StepError(f"no log {path}")
        log = path.read_text()
        currents = {code: printed(log, f"i_code{code}_ua") for code in CODES}
        step = carry_step(currents)
    except StepError as error:
        sys.exit(f"error: {error}")
    print(f"lsb_ua = {(currents[31] - currents[0]) / 31:.6g}")
    print(f"carry_step_lsb = {step:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
