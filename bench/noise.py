"""Ring phase-noise estimate."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
STAGES = 5
DIVIDER = 2
TARGET_RING = 750e6 * DIVIDER
OFFSET = 1e6
RING_PAIRS = (("n0p", "n0n"), ("n1p", "n1n"), ("n2p", "n2n"), ("n3p", "n3n"), ("outp", "outn"))

# ring bias search
# Force the mirror current, as the frequency plan does, and search it for a 1.5 GHz ring. A band code
# would miss 750 MHz by up to half a band step, and in a 14 ns run of the whole circuit band 10 at 0.6 V
# ran at 715 MHz out and was still rising.
FIRST_CURRENT = 360e-6
ALPHA = 0.73
FREQUENCY_TOLERANCE = 0.005
RING_RUNS = 4

# ring transient window
ENABLE = 0.2e-9
SETTLE = 5e-9
PERIODS = 6
STOP = 11e-9
STEP = 2e-12

# resistor check
RESISTOR_TOLERANCE = 0.03
RESISTOR_FREQUENCY = 1e6
RESISTOR_CURRENT = 1e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NoiseError(measure.MeasureError):
    pass


def spice_value(text):
    """A SPICE number with its scale suffix, such as 2.5f or 1.3e-15."""
    match = VALUE.match(text.strip())
    if not match:
        raise NoiseError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def subcircuit(netlist, name):
    """Lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for line in netlist.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            return lines
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside:
            lines.append(line.strip())
    raise NoiseError(f"no complete subcircuit {name} in the netlist")


def wire_capacitance(netlist, pairs=RING_PAIRS):
    """Mean extracted capacitance of a ring output net, (to every other net, between the two nets of a pair)."""
    capacitors = []
    for line in subcircuit(netlist, "vco_ring"):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NoiseError(f"capacitor line '{line[:60]}' has no value")
        capacitors.append((words[1].lower(), words[2].lower(), spice_value(words[3])))
    other, between = [], []
    for positive, negative in pairs:
        pair = {positive, negative}
        between.append(sum(value for a, b, value in capacitors if {a, b} == pair))
        for net in pair:
            found = [value for a, b, value in capacitors if net in (a, b) and {a, b} != pair and a != b]
            if not found:
                raise NoiseError(f"the extracted ring has no capacitance on {net}")
            other.append(sum(found))
    return sum(other) / len(other), sum(between) / len(between)


def read_table(path, names):
    """The sweep and the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    columns = {name.lower(): values for name, values in measure.read_columns(path, NoiseError).items()}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise NoiseError(f"{path} has no column {', '.join(missing)}")
    first = next(iter(columns))
    return {name: columns[name.lower()] for name in [first, *names]}


def at_frequency(frequencies, values, frequency):
    """A positive spectrum interpolated on log scales."""
    for k in range(1, len(frequencies)):
        low, high = frequencies[k - 1], frequencies[k]
        if low <= frequency <= high:
            if values[k - 1] <= 0 or values[k] <= 0:
                raise NoiseError(f"the spectrum is not positive near {frequency:.4g} Hz")
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(values[k - 1]) + share * math.log(values[k] / values[k - 1]))
    raise NoiseError(f"{frequency:.4g} Hz is outside the sweep ({frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz)")


def edge_slopes(time, values, start, stop, period):
    """Mean steepest slope of the rising and of the falling edges through zero in a window, in V/s.

    Each edge's steepest slope is looked for within a quarter period of its crossing."""
    found = {}
    for edge, sign in (("rise", 1), ("fall", -1)):
        steepest = []
        for crossing in measure.crossings(time, values, 0.0, edge):
            if not start <= crossing <= stop:
                continue
            near = [sign * (values[k] - values[k - 1]) / (time[k] - time[k - 1]) for k in range(1, len(time))
                    if abs(time[k] - crossing) <= period / 4 and abs(time[k - 1] - crossing) <= period / 4]
            if near:
                steepest.append(max(near))
        if not steepest:
            raise NoiseError(f"no {edge} edge between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
        found[edge] = sum(steepest) / len(steepest)
    return found["rise"], found["fall"]


# Phase-noise expression
# The figure is an estimate. ngspice has no periodic noise analysis, so the stage's noise is taken at the
# ring's balanced point and put through the expression of A. Hajimiri and T. H. Lee, "A General Theory of
# Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998:
#   L(df) = N isf_rms^2 (i_n^2 / Hz) / (2 q_max^2 (2 pi df)^2)
# The ISF of a ring node is the triangular one of A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and
# Phase Noise in Ring Oscillators", IEEE Journal of Solid-State Circuits, vol. 34, no. 6, 1999, taken
# from the simulated edge slopes in place of the paper's eta.

def isf_rms(slope_rise, slope_fall, swing, frequency):
    """rms of the triangular impulse sensitivity function of a ring node.

    Each edge adds a triangle as wide as the edge and 1/f' high, f' being the edge's steepest slope of the
    waveform normalized to its peak-to-peak swing, against phase. With equal edges this is the ring paper's
    2 pi^2 / (3 eta^3 N^3), where eta = pi f' / N."""
    omega = 2 * math.pi * frequency
    if swing <= 0 or frequency <= 0:
        raise NoiseError("the swing or the frequency is not positive")
    normalized = [slope / (omega * swing) for slope in (slope_rise, slope_fall)]
    if min(normalized) <= 0:
        raise NoiseError("an edge slope is not positive")
    return math.sqrt(sum(value ** -3 for value in normalized) / (3 * math.pi))


def ring_phase_noise(current_density, charge, isf, offset, stages=STAGES):
    """Single-sideband phase noise in dBc/Hz of a ring with one white noise current on each stage."""
    terms = (current_density, charge, isf, offset)
    if not all(math.isfinite(term) and term > 0 for term in terms):
        raise NoiseError("a term of the phase-noise expression is not a positive number")
    return 10 * math.log10(stages * isf ** 2 * current_density / (2 * charge ** 2 * (2 * math.pi * offset) ** 2))


def divided(phase_noise, ratio=DIVIDER):
    """Phase noise after an ideal frequency divider."""
    return phase_noise - 20 * math.log10(ratio)


def resistor_error(noise_density, resistance, temperature):
    """Error of a resistor's output noise (V^2/Hz) from 4kTR, in percent."""
    if not math.isfinite(noise_density):
        raise NoiseError("the resistor's noise is not a number")
    if not resistance > 0:
        raise NoiseError(f"the resistor reads {resistance} ohm")
    expected = 4 * BOLTZMANN * (temperature + KELVIN) * resistance
    return 100 * (noise_density / expected - 1)


def own_text(path):
    """A project file without its title and .include lines."""
    return "\n".join(line for line in Path(path).read_text().split("\n")[1:] if not line.lower().startswith(".include"))


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|singular matrix", log):
        raise NoiseError(f"ngspice failed on {path.name}; see {folder / (name + '.log')}")
    # Stop on a KLU run, because KLU gives wrong .noise results in this ngspice.
    if re.search(r"(?i)using\s+klu", log):
        raise NoiseError(f"{path.name} ran on KLU")
    return log


# Decks

BIAS = """
* supply and controls
vsupply vdd 0 {{vdd}}
{enable}
vhold hold 0 0
vctrl vctrl 0 0
vmid vmid 0 0.6

* forced mirror current
* Hold vctrl at 0 V so that the converter device is off and the sink alone sets the vbp diode current.
iforce vbp 0 {current}

* cascode bias from the band DAC, its band current led away to a held node
iref vdd iref 10u
vaway away 0 0.6
xdac 0 0 0 0 0 iref away vcasd vdd 0 vco_dac
xv2i vctrl vmid hold en vbp vbn vcas vcasd enb vdd 0 vco_v2i
"""

RESISTOR = """* rppd noise against 4kTR
{header}
itest 0 a dc {current} ac 1
xr a 0 0 rppd w=0.5u l=38u b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let resistance = v(a) / {current}
print resistance
noise v(a) itest dec 10 100k 10meg
setplot previous
wrdata resistor_noise.txt onoise_spectrum
.endc
.end
"""

RING = """* ring at {current_ua:.2f} uA
{header}
.include "{netlist}"
{bias}
* ring with its buffer and divider, started by an initial condition with its bias already running
xring outp outn vbp vbn vcas enb vdd 0 vco_ring
.ic v(outp)=0.3
xbuffer outp outn clk vbn enb vdd 0 vco_buffer
xdivider clk fout vdd 0 vco_divider
cclk clk 0 3f
cfout fout 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xring.n1p) v(xring.n1n)
tran {step} {stop} 0 {step}
wrdata {waves} v(xring.n1p) v(xring.n1n)
.endc
.end
"""

STAGE = """* stage noise at {current_ua:.2f} uA
{header}
.include "{netlist}"
{stage}
{bias}
* balanced level from a replica with each input on its own side's output
xreplica rp rn rp rn rp rn vbp vbn vcas vdd 0 vco_stage
vin in 0 0.6

* stage under test, its inputs held at the balanced level
xstage in in in in outp outn vbp vbn vcas vdd 0 vco_stage

* the next stage on its main inputs and the one after on its skew inputs, crossed
xnext outp outn in in nextp nextn vbp vbn vcas vdd 0 vco_stage
xafter in in outn outp afterp aftern vbp vbn vcas vdd 0 vco_stage

* extracted wiring of a ring output, the rest of each net lumped to ground
cwirep outp 0 {wire}
cwiren outn 0 {wire}
cpair outp outn {pair}
cnextp nextp 0 {wire}
cnextn nextn 0 {wire}
cafterp afterp 0 {wire}
caftern aftern 0 {wire}
cnextpair nextp nextn {pair}
cafterpair afterp aftern {pair}

* differential test current, for the output impedance
itest outn outp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let balanced = v(rp)
alter vin dc = balanced
op
print v(rp) v(rn) v(outp) v(outn) v(vbp) v(vbn) v(vcas)
noise v(outp, outn) itest dec 20 10meg 10g
setplot previous
wrdata stage_noise.txt onoise_spectrum inoise_spectrum
ac dec 20 10meg 10g
let zreal = real(v(outp) - v(outn))
let zimag = imag(v(outp) - v(outn))
wrdata stage_impedance.txt zreal zimag
.endc
.end
"""


def check_resistor(folder, header, temperature):
    """Resistance and noise error in percent from 4kTR of the kit's rppd, failing beyond the tolerance."""
    log = simulate(folder, "resistor", RESISTOR.format(header=header, current=RESISTOR_CURRENT))
    found = re.search(r"(?im)^\s*resistance\s*=\s*(\S+)", log)
    if not found:
        raise NoiseError("the resistor deck printed no resistance")
    try:
        resistance = float(found.group(1))
    except ValueError:
        raise NoiseError(f"the resistor deck printed '{found.group(1)}' for its resistance") from None
    table = read_table(folder / "resistor_noise.txt", ["onoise_spectrum"])
    density = at_frequency(table["frequency"], table["onoise_spectrum"], RESISTOR_FREQUENCY) ** 2
    error = resistor_error(density, resistance, temperature)
    if abs(error) > 100 * RESISTOR_TOLERANCE:
        raise NoiseError(f"the kit's rppd noise is {error:+.1f}% from 4kTR")
    return resistance, error


def run_ring(folder, header, netlist, current, index):
    waves = f"ring_{index}.txt"
    text = RING.format(current_ua=current * 1e6, header=header, netlist=netlist, waves=waves, step=STEP, stop=STOP,
                       bias=BIAS.format(current=current, enable="ven en 0 {vdd}"))
    simulate(folder, f"ring_{index}", text)
    table = measure.read_waves(folder / waves)
    time = table["time"]
    differential = [p - n for p, n in zip(measure.column(table, "v(xring.n1p)"), measure.column(table, "v(xring.n1n)"))]
    frequency = measure.frequency(time, differential, 0.0, ENABLE + SETTLE, PERIODS)
    edges = measure.rising_window(time, differential, 0.0, ENABLE + SETTLE, PERIODS)
    window = [v for t, v in zip(time, differential) if edges[0] <= t <= edges[-1]]
    swing = max(window) - min(window)
    slopes = edge_slopes(time, differential, edges[0], edges[-1], 1 / frequency)
    return frequency, swing, slopes


def find_bias(folder, header, netlist):
    """Mirror current, ring frequency, differential swing and edge slopes at a 1.5 GHz ring."""
    points = []
    current = FIRST_CURRENT
    for index in range(RING_RUNS):
        frequency, swing, slopes = run_ring(folder, header, netlist, current, index)
        print(f"ring at {current * 1e6:.1f} uA: {frequency / 1e6:.1f} MHz", file=sys.stderr, flush=True)
        if abs(frequency / TARGET_RING - 1) <= FREQUENCY_TOLERANCE:
            return current, frequency, swing, slopes
        points.append((current, frequency))
        if len(points) == 1:
            alpha = ALPHA
        else:
            (first_current, first), (second_current, second) = points[-2:]
            alpha = math.log(second / first) / math.log(second_current / first_current)
        if not 0.1 < alpha < 2:
            raise NoiseError(f"the ring frequency follows the mirror current with an exponent of {alpha:.3g}")
        current *= (TARGET_RING / frequency) ** (1 / alpha)
    raise NoiseError(f"no mirror current within {100 * FREQUENCY_TOLERANCE:g}% of a {TARGET_RING / 1e6:g} MHz ring "
                     f"in {RING_RUNS} runs")


def run_stage(folder, header, netlist, current, wire, pair, frequency):
    """Differential output noise (V^2/Hz), noise current (A^2/Hz) and capacitance (F) of one stage."""
    text = STAGE.format(current_ua=current * 1e6, header=header, netlist=netlist, stage=own_text(ROOT / "circuit/vco_stage.sp"),
                        bias=BIAS.format(current=current, enable="ven en 0 {vdd}"), wire=wire, pair=pair)
    simulate(folder, "stage", text)
    noise = read_table(folder / "stage_noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    if min(noise["onoise_spectrum"]) <= 0:
        raise NoiseError("the stage's MOS noise is zero in part of the sweep")
    output = at_frequency(noise["frequency"], noise["onoise_spectrum"], frequency) ** 2
    current_density = at_frequency(noise["frequency"], noise["inoise_spectrum"], frequency) ** 2
    impedance = read_table(folder / "stage_impedance.txt", ["zreal", "zimag"])
    capacitances = [(1 / complex(real, imaginary)).imag / (2 * math.pi * at)
                    for at, real, imaginary in zip(impedance["frequency"], impedance["zreal"], impedance["zimag"])]
    return output, current_density, at_frequency(impedance["frequency"], capacitances, frequency)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        cells = Path(netlist).read_text()
    except (KeyError, ValueError, OSError) as error:
        print(f"Error: the sign-off environment is incomplete ({error})", flush=True)
        return 1

    try:
        # check the kit's resistor noise first
        resistance, error = check_resistor(folder, header, temperature)
        print(f"rppd of {resistance:.1f} ohm: noise {error:+.2f}% from 4kTR", file=sys.stderr, flush=True)

        # bias the ring for 750 MHz out
        wire, pair = wire_capacitance(cells)
        current, frequency, swing, slopes = find_bias(folder, header, netlist)

        # noise of one stage at the balanced point
        output, current_density, capacitance = run_stage(folder, header, netlist, current, wire, pair, frequency)

        # put it through the expression
        isf = isf_rms(*slopes, swing, frequency)
        ring = ring_phase_noise(current_density, capacitance * swing, isf, OFFSET)
    except measure.MeasureError as error:
        print(f"Error: {error}", flush=True)
        return 1

    eta = (slopes[0] + slopes[1]) / 2 / (2 * frequency * swing * STAGES)
    print(f"rms ISF {isf:.3f}, eta {eta:.3f}; the phase noise is an estimate", file=sys.stderr, flush=True)
    measure.say("rppd_noise_error_pct", error)
    measure.say("wire_cap_ff", wire * 1e15)
    measure.say("wire_pair_cap_ff", pair * 1e15)
    measure.say("isum_ua", current * 1e6)
    measure.say("ring_mhz", frequency / 1e6)
    measure.say("out_mhz", frequency / DIVIDER / 1e6)
    measure.say("swing_diff_mv", swing * 1e3)
    measure.say("slope_rise_v_per_ns", slopes[0] * 1e-9)
    measure.say("slope_fall_v_per_ns", slopes[1] * 1e-9)
    measure.say("stage_noise_nv_rthz", math.sqrt(output) * 1e9)
    measure.say("stage_noise_current_pa_rthz", math.sqrt(current_density) * 1e12)
    measure.say("stage_cap_diff_ff", capacitance * 1e15)
    measure.say("pn_ring_1mhz_dbc", ring)
    measure.say("pn_1mhz_dbc", divided(ring))
    return 0


if __name__ == "__main__":
    sys.exit(main())
