"""Mismatch sample against the run without mismatch."""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SETTLE = 5e-9
ENABLE = 0.2e-9

STIMULUS = """
* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* mid-scale code at 0.6 V
xmid fout en vdd vddd 0 vco_fixture code=16 vctl=0.6 running=1
.ic v(xmid.xvco.ringp)=0.3

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(vdd)
tran 10p 20n
wrdata WAVES v(fout) v(vdd)
.endc
.end
"""


def nominal(header):
    """The header with every mismatch section of the kit swapped for its plain twin."""
    plain, count = re.subn(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", header)
    if not count:
        raise measure.MeasureError("the header loads no _mismatch section, so this is not a mismatch sample")
    return plain


def own_text(path):
    """A project file without its .include lines; the cells come from the sign-off netlist."""
    return "\n".join(line for line in Path(path).read_text().split("\n")[1:] if not line.lower().startswith(".include"))


def deck(header, netlist, waves):
    parts = [f"* {waves.stem}", header, f'.include "{netlist}"', f".include {STANDARD_CELLS}",
             own_text(ROOT / "circuit/vco.sp"), own_text(ROOT / "bench/vco_fixture.sp"), STIMULUS.replace("WAVES", waves.name)]
    return "\n".join(parts)


def simulate(folder, name, header, netlist):
    waves = folder / f"{name}.txt"
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, waves))
    print(f"running {path.name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed on {path.name}; see {folder / (name + '.log')}")
    return measure.read_waves(waves)


def figures(waves):
    """(started, frequency in Hz or None) of one run."""
    time, values = waves["time"], measure.column(waves, "v(fout)")
    supply = 2 * measure.level_of(waves, "v(vdd)")
    try:
        measure.start_time(time, values, supply, ENABLE)
    except measure.MeasureError:
        return 0, None
    return 1, measure.frequency(time, values, supply / 2, ENABLE + SETTLE)


def deviation(sample, reference):
    return abs(100 * (sample / reference - 1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        started, frequency = figures(simulate(folder, "sample", header, netlist))
        reference_started, reference = figures(simulate(folder, "nominal", nominal(header), netlist))
        if not reference_started:
            raise measure.MeasureError("the run without mismatch does not start")
    except measure.MeasureError as error:
        print(f"Error: {error}", flush=True)
        return 1
    measure.say("started", started)
    measure.say("f_nominal_mhz", reference / 1e6)
    if started:
        measure.say("f_mhz", frequency / 1e6)
        measure.say("f_dev_pct", deviation(frequency, reference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
