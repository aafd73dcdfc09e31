"""Mismatch sample against the run without mismatch."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ENABLE = 0.2e-9
# Both runs are read over the same periods from the same time after en, because the frequency still
# climbs with the bias recovery there, by about 0.1% a ns. The window opens at four times the nominal
# start (2.1 ns at ss_hot) and fits in the 20 ns run down to 590 MHz, 17% below the nominal run.
WINDOW = 8e-9
PERIODS = 6

STIMULUS = """
* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* mid-scale code at 0.6 V, enabled from standby at 0.2 ns
xmid fout en vdd vddd 0 vco_fixture code=16 vctl=0.6

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(vdd)

* stop once fout has risen seven times after the window opens at 8.2 ns
* The six periods read need no more. The run pauses every nanosecond from 14 ns to count the edges so far.
stop when time > 14n
tran 10p 20n
let level = v(vdd)[0] / 2
let checks = 0
while checks < 8
  let count = length(time)
  let late = time[0,count-2] gt 8.2n
  let high = v(fout) gt level
  let rises = high[1,count-1] * (1 - high[0,count-2]) * late
  let now = time[count-1]
  if mean(rises) * length(rises) >= 7
    break
  end
  if now > 19.9n
    break
  end
  let next = now + 1n
  delete all
  stop when time > $&next
  resume
  let checks = checks + 1
end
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


def reference_run(folder, header, netlist):
    """Waves of the run without mismatch, simulated once for all samples of a corner and netlist.
    Every sample folder of a run shares one parent, where the first sample to get the lock leaves the waves.
    The samples' headers differ only in their title and seed, which the run without mismatch does not use."""
    plain = nominal(header)
    unseeded = re.sub(r"(?i)\bseed=\S+", "", "\n".join(line for line in plain.split("\n") if not line.startswith("*")))
    key = hashlib.sha256((unseeded + Path(netlist).read_text() + deck("", "", Path("nominal.txt"))).encode()).hexdigest()[:16]
    cache = folder.parent / "nominal_runs"
    cache.mkdir(exist_ok=True)
    kept = cache / f"{key}.txt"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file():
            print(f"reading the run without mismatch from {kept}", file=sys.stderr, flush=True)
            return measure.read_waves(kept)
        waves = simulate(folder, "nominal", plain, netlist)
        shutil.copyfile(folder / "nominal.txt", cache / f"{key}.partial")
        os.replace(cache / f"{key}.partial", kept)
        return waves


def start(waves):
    """Time from en to full swing in s, or None where the ring does not start."""
    time, values = waves["time"], measure.column(waves, "v(fout)")
    supply = 2 * measure.level_of(waves, "v(vdd)")
    try:
        return measure.start_time(time, values, supply, ENABLE)
    except measure.MeasureError:
        return None


def window_frequency(waves, started_after):
    """Frequency in Hz over the window after en, which must open on a ring at full swing."""
    if started_after > WINDOW:
        raise measure.MeasureError(f"full swing {started_after * 1e9:.3g} ns after en, after the window opens at {WINDOW * 1e9:.3g} ns")
    time, values = waves["time"], measure.column(waves, "v(fout)")
    return measure.frequency(time, values, measure.level_of(waves, "v(vdd)"), ENABLE + WINDOW, PERIODS)


def deviation(sample, reference):
    return abs(100 * (sample / reference - 1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # run the nominal first, since the sample is judged against it
    try:
        reference_waves = reference_run(folder, header, netlist)
        reference_start = start(reference_waves)
        if reference_start is None:
            raise measure.MeasureError("the run without mismatch does not start")
        reference = window_frequency(reference_waves, reference_start)
        sample_waves = simulate(folder, "sample", header, netlist)
        sample_start = start(sample_waves)
    except measure.MeasureError as error:
        print(f"Error: {error}", flush=True)
        return 1

    measure.say("started", int(sample_start is not None))
    measure.say("f_nominal_mhz", reference / 1e6)
    if sample_start is None:
        return 0
    measure.say("t_start_ns", sample_start * 1e9)

    # leave the deviation unmeasured after a late start, which fails its row
    try:
        frequency = window_frequency(sample_waves, sample_start)
    except measure.MeasureError as error:
        print(f"f_dev_pct not measured: {error}", flush=True)
        return 0
    measure.say("f_mhz", frequency / 1e6)
    measure.say("f_dev_pct", deviation(frequency, reference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
