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
# The converter's 38 um rppd, and the DAC's filter resistor as the segments read from the netlist, in series.
RESISTOR_TOLERANCE = 0.03
RESISTOR_FREQUENCY = 1e6
RESISTOR_CURRENT = 1e-6
CONVERTER_RESISTOR = [(0.5e-6, 38e-6)]
FILTER_ENDS = ("iref", "unit_gate")

# ring sensitivity to the bias lines
# Each run moves one line from the final search point: the mirror current, a current added to the vbn
# diode and a current added to the vcasd stack. A search point within the current window serves as the
# mirror run.
MIRROR_STEP = 0.03
MIRROR_WINDOW = (0.005, 0.06)
VBN_SHARE = 0.01
VCASD_CURRENT = 1e-6
SHIFT_RESOLUTION = 0.001

# bias noise
# The frequency output is scaled to GHz, because in Hz its operating point would be near 1e10 V.
SCALE = 1e9
BAND_CODES = 32
CONTROL_RANGE = (0.2, 1.0)
CONTROL_STEP = 5e-3
VBP_TOLERANCE = 0.2e-3
NOISE_START = 100
NOISE_STOP = 100e6
SLOPE_TOLERANCE = 0.05
PARSE_TOLERANCE = 0.01
FLICKER_NAMES = ("flicker", "1overf", "1/f")
MOS_FLICKER = re.compile(r"[np]mos_flicker$", re.IGNORECASE)
DAC = "xdac"
SHARE_FLOOR = 0.01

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


def filter_segments(netlist, ends=FILTER_ENDS):
    """Instance, width and length in m of each rppd of the band DAC's filter resistor, a series chain between ends.
    The schematic has one device, XRF; an extraction has one device a segment, under the extractor's names."""
    segments, nodes = [], []
    for line in subcircuit(netlist, "vco_dac"):
        words = re.split(r"[$;]", line, maxsplit=1)[0].split()
        bare = [word for word in words[1:] if "=" not in word]
        if not words or words[0][0].lower() != "x" or not bare or bare[-1].lower() != "rppd":
            continue
        if len(bare) != 4:
            raise NoiseError(f"{words[0]} in the band DAC is an rppd with {len(bare) - 1} nodes, not three")
        parameters = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
        geometry = []
        for key in ("w", "l"):
            if key not in parameters:
                raise NoiseError(f"{words[0]} in the band DAC has no {key}")
            value = spice_value(parameters[key])
            if not (math.isfinite(value) and value > 0):
                raise NoiseError(f"{words[0]} in the band DAC has {key} = {parameters[key]}")
            geometry.append(value)
        segments.append((words[0].lower(), *geometry))
        nodes += [node.lower() for node in bare[:2]]
    if not segments:
        raise NoiseError("the band DAC has no rppd filter resistor")

    # check the chain
    # Every inner node joins two segments, and each end one.
    counts = {node: nodes.count(node) for node in nodes}
    if {node for node, count in counts.items() if count == 1} != set(ends) or \
            any(count != 2 for node, count in counts.items() if node not in ends):
        raise NoiseError(f"the band DAC's rppd segments do not form one chain from {ends[0]} to {ends[1]}")
    if len({round(width * 1e9) for _, width, _ in segments}) != 1:
        raise NoiseError("the band DAC's rppd segments differ in width")
    return segments


def filter_geometry(netlist):
    """Width and whole length in m of the band DAC's filter resistor."""
    segments = filter_segments(netlist)
    return segments[0][1], sum(length for _, _, length in segments)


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


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot, as (name, values) pairs in file order.

    Names may repeat (the kit's MOS has two sources named flicker) and may hold spaces."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no result file {path}")
    lines = path.read_text().split("\n")

    def field(name):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(name + ":")]
        if len(found) != 1:
            raise NoiseError(f"{path}: {len(found)} '{name}' lines")
        return found[0]

    # read the header
    if field("Flags") != "real":
        raise NoiseError(f"{path}: the plot is not real")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise NoiseError(f"{path}: the variable or point count is not a number") from None
    if points < 2 or "Variables:" not in lines or "Values:" not in lines:
        raise NoiseError(f"{path}: fewer than two points, or no variable or value section")
    start, end = lines.index("Variables:") + 1, lines.index("Values:")
    if end - start != count:
        raise NoiseError(f"{path}: {end - start} variables listed for {count}")

    # read the names
    names = []
    for index, line in enumerate(lines[start:end]):
        words = line.strip("\t ").split("\t")
        if len(words) < 3 or words[0] != str(index):
            raise NoiseError(f"{path}: variable line '{line.strip()[:60]}' is garbled")
        names.append(words[1])

    # read the values, each point led by its index
    tokens = " ".join(lines[end + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers for {points} points of {count} variables")
    columns = [[] for _ in names]
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise NoiseError(f"{path}: point {point} is out of place")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise NoiseError(f"{path}: not a number in point {point}") from None
        if not all(map(math.isfinite, values)):
            raise NoiseError(f"{path}: a value of point {point} is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return list(zip(names, columns))


def split_sources(vectors):
    """Device totals and device sources among the output-noise vectors, each as (name, values) pairs.

    ngspice lists each device's total and then its sources, whose names extend the total's by '_' and the
    source's name."""
    sources = [(name, values) for name, values in vectors
               if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"]
    known = {name for name, _ in sources}
    prefix = len("onoise_")
    is_part = [any(character == "_" and name[:k] in known for k, character in enumerate(name) if k > prefix)
               for name, _ in sources]
    devices = [source for source, part in zip(sources, is_part) if not part]
    parts = [source for source, part in zip(sources, is_part) if part]
    if not devices:
        raise NoiseError("the noise plot has no device contributions")
    return devices, parts


def device_shares(vectors, frequency, floor=None):
    """Devices' shares of the output noise at a swept frequency, above floor if one is given, as (name, share), largest first."""
    named = {name.lower(): values for name, values in vectors}
    if "frequency" not in named or "onoise_spectrum" not in named:
        raise NoiseError("the noise plot has no frequency or output noise vector")
    frequencies = named["frequency"]
    index = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / frequency)))
    if abs(frequencies[index] / frequency - 1) > PARSE_TOLERANCE:
        raise NoiseError(f"the sweep has no point at {frequency:.4g} Hz")
    total = named["onoise_spectrum"][index] ** 2
    if not total > 0:
        raise NoiseError(f"the output noise is zero at {frequency:.4g} Hz")
    devices, _ = split_sources(vectors)
    shares = [(name[len("onoise_"):], values[index] ** 2 / total) for name, values in devices]
    kept = [(name, share) for name, share in shares if floor is None or share > floor]
    return sorted(kept, key=lambda pair: pair[1], reverse=True)


def filter_share(vectors, frequency, instances):
    """Share of the output noise at a swept frequency from the devices of the band DAC's filter resistor segments."""
    paths = tuple(f"{DAC}.{instance}.".lower() for instance in instances)
    found = [share for name, share in device_shares(vectors, frequency) if name.lower().partition(".")[2].startswith(paths)]
    if not found:
        raise NoiseError(f"the noise plot has no device of the filter resistor ({', '.join(instances)} in {DAC})")
    if not sum(found) > 0:
        raise NoiseError(f"the filter resistor in {DAC} makes no noise at {frequency:.4g} Hz")
    return sum(found)


def noise_parts(vectors):
    """Sweep, output noise, its flicker part (both squared, per Hz) and the squared input-referred noise.

    The device totals must add up to the output noise, the kit's MOS flicker sources must read above zero,
    and the flicker part must fall by 0.5 to 1.5 decades a decade at the bottom of the sweep."""
    named = {}
    for name, values in vectors:
        named.setdefault(name.lower(), []).append(values)
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if len(named.get(needed, [])) != 1:
            raise NoiseError(f"the noise plot has {len(named.get(needed, []))} {needed} vectors")
    frequencies = named["frequency"][0]
    total = [value ** 2 for value in named["onoise_spectrum"][0]]
    referred = [value ** 2 for value in named["inoise_spectrum"][0]]
    if min(total) <= 0 or min(referred) <= 0:
        raise NoiseError("the bias noise is zero in part of the sweep")

    devices, parts = split_sources(vectors)

    def summed(columns):
        return [sum(column[k] ** 2 for column in columns) for k in range(len(frequencies))]

    # check the device totals against the output noise
    for at, found, expected in zip(frequencies, summed([values for _, values in devices]), total):
        if abs(found / expected - 1) > PARSE_TOLERANCE:
            raise NoiseError(f"the device contributions add to {found / expected:.4g} of the output noise at {at:.4g} Hz")

    # find the flicker part and check its slope
    mos = summed([values for name, values in parts if MOS_FLICKER.search(name)])
    if min(mos) <= 0:
        raise NoiseError("the kit's MOS flicker noise reads zero in .noise")
    flicker = summed([values for name, values in parts if any(word in name.lower() for word in FLICKER_NAMES)])
    if any(part >= whole for part, whole in zip(flicker, total)):
        raise NoiseError("the flicker part is not below the output noise")
    upper = next((k for k, at in enumerate(frequencies) if at >= 10 * frequencies[0]), None)
    if upper is None:
        raise NoiseError("the sweep is shorter than a decade")
    falls = math.log10(flicker[0] / flicker[upper]) / math.log10(frequencies[upper] / frequencies[0])
    if not 0.5 <= falls <= 1.5:
        raise NoiseError(f"the flicker part falls {falls:.3g} decades a decade, not as 1/f")
    return frequencies, total, flicker, referred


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


# Bias-noise expression
# A noise current S_i (A^2/Hz, one-sided) at the mirror moves the ring by K = df/dI, so its one-sided
# frequency noise is S_f = K^2 S_i (Hz^2/Hz). For narrow-band FM the phase noise is S_phi = S_f / fm^2,
# and L(fm) = S_phi / 2, as defined in IEEE Std 1139, "Definitions of Physical Quantities for Fundamental
# Frequency and Time Metrology - Random Instabilities".

def bias_phase_noise(current_density, slope, offset):
    """Single-sideband phase noise in dBc/Hz of a ring whose frequency follows a noise current."""
    terms = (current_density, slope, offset)
    if not all(math.isfinite(term) and term > 0 for term in terms):
        raise NoiseError("a term of the bias phase-noise expression is not a positive number")
    return 10 * math.log10(slope ** 2 * current_density / (2 * offset ** 2))


def power_sum(*levels):
    """Sum of uncorrelated noise levels in dB."""
    if not levels or not all(math.isfinite(level) for level in levels):
        raise NoiseError("a noise level to add is not a number")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def mirror_slope(first, second):
    """df/dI of the ring between two (current, frequency) runs, in Hz/A."""
    (first_current, first_frequency), (second_current, second_frequency) = first, second
    if not first_current > 0 or not second_current > 0 or first_current == second_current:
        raise NoiseError(f"mirror runs at {first_current * 1e6:.4g} and {second_current * 1e6:.4g} uA give no slope")
    slope = (second_frequency - first_frequency) / (second_current - first_current)
    if not slope > 0:
        raise NoiseError(f"the ring slows as its mirror current rises ({slope * 1e-12:.4g} MHz/uA)")
    return slope


def solve_lines(changes, shifts):
    """Sensitivities to each bias line from runs that each moved the lines by changes[k] and the ring by shifts[k].

    Gaussian elimination with partial pivoting. A pivot below a thousandth of its column's largest change means
    two runs moved the lines the same way, and fails."""
    size = len(shifts)
    if len(changes) != size or any(len(row) != size for row in changes):
        raise NoiseError(f"{len(changes)} runs of line changes for {size} frequency shifts")
    rows = [list(row) + [shift] for row, shift in zip(changes, shifts)]
    if not all(math.isfinite(value) for row in rows for value in row):
        raise NoiseError("a line change or frequency shift is not a number")
    scales = [max(abs(row[column]) for row in rows) for column in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if not scales[column] > 0 or abs(rows[pivot][column]) < 1e-3 * scales[column]:
            raise NoiseError(f"the runs do not move bias line {column} on its own")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(column + 1, size):
            share = rows[k][column] / rows[column][column]
            rows[k] = [a - share * b for a, b in zip(rows[k], rows[column])]
    found = [0.0] * size
    for column in reversed(range(size)):
        rest = sum(rows[column][k] * found[k] for k in range(column + 1, size))
        found[column] = (rows[column][size] - rest) / rows[column][column]
    return found


def flicker_corner(frequencies, flicker, white):
    """Lowest offset at which the flicker part falls to the white part, log-interpolated, in Hz."""
    if not len(frequencies) == len(flicker) == len(white) or len(frequencies) < 2:
        raise NoiseError("the flicker and white parts do not match the sweep")
    if min(flicker) <= 0 or min(white) <= 0:
        raise NoiseError("a flicker or white part is not positive")
    ratios = [math.log(f / w) for f, w in zip(flicker, white)]
    if ratios[0] <= 0:
        raise NoiseError(f"the white part is above the flicker part at {frequencies[0]:.4g} Hz, the bottom of the sweep")
    for k in range(1, len(ratios)):
        if ratios[k] <= 0:
            share = ratios[k - 1] / (ratios[k - 1] - ratios[k])
            return math.exp(math.log(frequencies[k - 1]) + share * math.log(frequencies[k] / frequencies[k - 1]))
    raise NoiseError(f"the flicker part stays above the white part up to {frequencies[-1]:.4g} Hz")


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
xdac 0 0 0 0 0 iref away vcasd enb hold 0 vdd 0 vco_dac
xv2i vctrl vmid hold en 0 vbp vbn vcas vcasd enb start vdd 0 vco_v2i
"""

RESISTOR = """* rppd noise against 4kTR
{header}
itest 0 a dc {current} ac 1
{chain}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let resistance = v(a) / {current}
print resistance
noise v(a) itest dec 10 100k 10meg
setplot previous
wrdata {name}_noise.txt onoise_spectrum
.endc
.end
"""

RING = """* ring at {current_ua:.2f} uA
{header}
.include "{netlist}"
{bias}
{bump}
* ring with its buffer and divider, started by an initial condition with its bias already running
xring outp outn vbp vbn vcas start vdd 0 vco_ring
.ic v(outp)=0.3
xbuffer outp outn clk vbn enb vdd 0 vco_buffer
xdivider clk fout enb vdd 0 vco_divider
cclk clk 0 3f
cfout fout 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xring.n1p) v(xring.n1n) v(vbp) v(vbn) v(vcas)
tran {step} {stop} 0 {step}
wrdata {waves} v(xring.n1p) v(xring.n1n) v(vbp) v(vbn) v(vcas)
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


BIAS_NOISE = """* bias-line noise at the 750 MHz mirror current
{header}
.include "{netlist}"
{stage}

* supply and controls
vsupply vdd 0 {{vdd}}
ven en 0 {{vddd}}
vhold hold 0 0

* reference, mid-rail and control as in the whole-circuit benches
iref vdd iref 10u
rref vdd iref 1meg
cref vdd iref 1p
vmidsource midsource 0 0.6
rmid midsource vmid 500
vctrlsource ctrlsource 0 0.6
rctrl ctrlsource vctrl 1k

* band code from one source, split into bits
vband band 0 0
{bits}

* converter and band DAC into the vbp diode
xv2i vctrl vmid hold en 0 vbp vbn vcas vcasd enb start vdd 0 vco_v2i
xdac b0 b1 b2 b3 b4 iref vbp vcasd enb hold 0 vdd 0 vco_dac
cvbp vbp 0 8f
cvbn vbn 0 8f

* ring load on the bias lines, five stages at their balanced level
{loads}

* test current at the mirror, for the input-referred noise
iinject vbp 0 dc 0 ac 1

* ring frequency in GHz from the three bias lines
bfrequency frequency 0 v = {vbp_slope:.8g} * v(vbp) + {vbn_slope:.8g} * v(vbn) + {vcas_slope:.8g} * v(vcas)

.control
set num_threads=1
set filetype=ascii
dc vband 0 {top_code} 1
meas dc crossing when v(vbp)={target:.10g}
let nearest = floor(crossing + 0.5)
print nearest
alter vband dc = nearest
dc vctrlsource {control_low} {control_high} {control_step}
meas dc setting when v(vbp)={target:.10g}
alter vctrlsource dc = setting
op
print v(vbp) v(vctrl)
noise v(frequency) iinject dec 10 {start} {stop} 1
setplot previous
write bias_noise.raw
.endc
.end
"""


def band_bits(count=BAND_CODES):
    """Behavioural sources that turn the voltage on node band into the DAC's code bits."""
    lines = []
    for bit in range(int(math.log2(count))):
        lines.append(f"bbit{bit} b{bit} 0 v = {{vddd}} * (floor((v(band) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(band) + 0.5) / {2 ** (bit + 1)}))")
    return "\n".join(lines)


def printed(log, name):
    """The one value that an ngspice print gave for name."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise NoiseError(f"the log printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"the log printed '{found[0]}' for {name}") from None
    if not math.isfinite(value):
        raise NoiseError(f"the log printed {name} = {value}")
    return value


def resistor_chain(segments):
    """Device lines of rppd segments in series from node a to ground, each (width, length) in m."""
    nodes = ["a"] + [f"s{index}" for index in range(1, len(segments))] + ["0"]
    return "\n".join(f"xr{index} {nodes[index]} {nodes[index + 1]} 0 rppd w={width:.6g} l={length:.6g} b=0"
                     for index, (width, length) in enumerate(segments))


def check_resistor(folder, header, temperature, segments=CONVERTER_RESISTOR, name="resistor"):
    """Resistance and noise error in percent from 4kTR of the kit's rppd segments in series, each (width, length),
    failing beyond the tolerance."""
    if not segments:
        raise NoiseError(f"{name} has no segments")
    log = simulate(folder, name, RESISTOR.format(header=header, current=RESISTOR_CURRENT, chain=resistor_chain(segments),
                                                 name=name))
    resistance = printed(log, "resistance")
    table = read_table(folder / f"{name}_noise.txt", ["onoise_spectrum"])
    density = at_frequency(table["frequency"], table["onoise_spectrum"], RESISTOR_FREQUENCY) ** 2
    error = resistor_error(density, resistance, temperature)
    if abs(error) > 100 * RESISTOR_TOLERANCE:
        shape = " + ".join(f"{width * 1e6:g} by {length * 1e6:g} um" for width, length in segments)
        raise NoiseError(f"the kit's rppd of {shape} is {error:+.1f}% from 4kTR")
    return resistance, error


def run_ring(folder, header, netlist, current, index, bump=""):
    """Frequency, differential swing, edge slopes and mean levels of vbp, vbn and vcas of stage 1's window."""
    waves = f"ring_{index}.txt"
    text = RING.format(current_ua=current * 1e6, header=header, netlist=netlist, waves=waves, step=STEP, stop=STOP,
                       bias=BIAS.format(current=current, enable="ven en 0 {vdd}"), bump=bump)
    simulate(folder, f"ring_{index}", text)
    table = measure.read_waves(folder / waves)
    time = table["time"]
    differential = [p - n for p, n in zip(measure.column(table, "v(xring.n1p)"), measure.column(table, "v(xring.n1n)"))]
    frequency = measure.frequency(time, differential, 0.0, ENABLE + SETTLE, PERIODS)
    edges = measure.rising_window(time, differential, 0.0, ENABLE + SETTLE, PERIODS)
    window = [v for t, v in zip(time, differential) if edges[0] <= t <= edges[-1]]
    swing = max(window) - min(window)
    slopes = edge_slopes(time, differential, edges[0], edges[-1], 1 / frequency)
    levels = tuple(measure.average(time, measure.column(table, line), edges[0], edges[-1])
                   for line in ("v(vbp)", "v(vbn)", "v(vcas)"))
    return frequency, swing, slopes, levels


def find_bias(folder, header, netlist):
    """Mirror current, ring frequency, swing and edge slopes at a 1.5 GHz ring, and each run's current, frequency and levels."""
    runs = []
    current = FIRST_CURRENT
    for index in range(RING_RUNS):
        frequency, swing, slopes, levels = run_ring(folder, header, netlist, current, index)
        print(f"ring at {current * 1e6:.1f} uA: {frequency / 1e6:.1f} MHz", file=sys.stderr, flush=True)
        runs.append((current, frequency, levels))
        if abs(frequency / TARGET_RING - 1) <= FREQUENCY_TOLERANCE:
            return current, frequency, swing, slopes, runs
        if len(runs) == 1:
            alpha = ALPHA
        else:
            (first_current, first, _), (second_current, second, _) = runs[-2:]
            alpha = math.log(second / first) / math.log(second_current / first_current)
        if not 0.1 < alpha < 2:
            raise NoiseError(f"the ring frequency follows the mirror current with an exponent of {alpha:.3g}")
        current *= (TARGET_RING / frequency) ** (1 / alpha)
    raise NoiseError(f"no mirror current within {100 * FREQUENCY_TOLERANCE:g}% of a {TARGET_RING / 1e6:g} MHz ring "
                     f"in {RING_RUNS} runs")


def ring_sensitivities(folder, header, netlist, runs):
    """df/dI of the mirror current (Hz/A) and df/dV of vbp, vbn and vcas (Hz/V) about the last search run."""
    current, frequency, levels = runs[-1]

    # take the mirror run from the search if one lies near
    near = [run for run in runs[:-1] if MIRROR_WINDOW[0] <= abs(run[0] / current - 1) <= MIRROR_WINDOW[1]]
    if near:
        mirror = min(near, key=lambda run: abs(run[0] / current - 1))
    else:
        other = current * (1 - MIRROR_STEP)
        found, _, _, moved = run_ring(folder, header, netlist, other, "mirror")
        print(f"ring at {other * 1e6:.1f} uA: {found / 1e6:.1f} MHz", file=sys.stderr, flush=True)
        mirror = (other, found, moved)

    # move each of the other two lines
    bumps = (("vbn", "* extra current into the vbn diode\n"
                     f"ibump vdd vbn {VBN_SHARE * current:.6g} $ 1% of the mirror current"),
             ("vcasd", "* extra current into the vcasd stack\n"
                       f"ibump vdd vcasd {VCASD_CURRENT:.6g} $ a tenth of the stack's 10 uA"))
    runs_moved = [mirror]
    for name, bump in bumps:
        found, _, _, moved = run_ring(folder, header, netlist, current, name, bump)
        print(f"ring with a current into {name}: {found / 1e6:.1f} MHz", file=sys.stderr, flush=True)
        runs_moved.append((current, found, moved))

    # solve for the line sensitivities
    shifts = [found - frequency for _, found, _ in runs_moved]
    if min(abs(shift) for shift in shifts) < SHIFT_RESOLUTION * frequency:
        raise NoiseError(f"a sensitivity run moved the ring by less than {100 * SHIFT_RESOLUTION:g}%")
    changes = [[after - before for after, before in zip(moved, levels)] for _, _, moved in runs_moved]
    return mirror_slope((current, frequency), mirror[:2]), solve_lines(changes, shifts)


def run_stage(folder, header, netlist, current, wire, pair, frequency):
    """Differential output noise (V^2/Hz), noise current (A^2/Hz), capacitance (F) of one stage, and vbp (V)."""
    text = STAGE.format(current_ua=current * 1e6, header=header, netlist=netlist, stage=own_text(ROOT / "circuit/vco_stage.sp"),
                        bias=BIAS.format(current=current, enable="ven en 0 {vdd}"), wire=wire, pair=pair)
    log = simulate(folder, "stage", text)
    noise = read_table(folder / "stage_noise.txt", ["onoise_spectrum", "inoise_spectrum"])
    if min(noise["onoise_spectrum"]) <= 0:
        raise NoiseError("the stage's MOS noise is zero in part of the sweep")
    output = at_frequency(noise["frequency"], noise["onoise_spectrum"], frequency) ** 2
    current_density = at_frequency(noise["frequency"], noise["inoise_spectrum"], frequency) ** 2
    impedance = read_table(folder / "stage_impedance.txt", ["zreal", "zimag"])
    capacitances = [(1 / complex(real, imaginary)).imag / (2 * math.pi * at)
                    for at, real, imaginary in zip(impedance["frequency"], impedance["zreal"], impedance["zimag"])]
    return output, current_density, at_frequency(impedance["frequency"], capacitances, frequency), printed(log, "v(vbp)")


def run_bias(folder, header, netlist, target, line_slopes):
    """Band code, control voltage and noise vectors of the real bias with vbp at the target level."""
    loads = "\n".join(f"xload{k} p{k} n{k} p{k} n{k} p{k} n{k} vbp vbn vcas vdd 0 vco_stage" for k in range(STAGES))
    vbp_slope, vbn_slope, vcas_slope = (slope / SCALE for slope in line_slopes)
    text = BIAS_NOISE.format(header=header, netlist=netlist, stage=own_text(ROOT / "circuit/vco_stage.sp"),
                             bits=band_bits(), loads=loads, vbp_slope=vbp_slope, vbn_slope=vbn_slope,
                             vcas_slope=vcas_slope, top_code=BAND_CODES - 1, target=target,
                             control_low=CONTROL_RANGE[0], control_high=CONTROL_RANGE[1], control_step=CONTROL_STEP,
                             start=NOISE_START, stop=NOISE_STOP)
    log = simulate(folder, "bias", text)
    code, found, control = printed(log, "nearest"), printed(log, "v(vbp)"), printed(log, "v(vctrl)")
    if not 0 <= code < BAND_CODES:
        raise NoiseError(f"band code {code:g} is outside the DAC")
    if abs(found - target) > VBP_TOLERANCE:
        raise NoiseError(f"vbp settled at {found * 1e3:.2f} mV, not at the {target * 1e3:.2f} mV of the 750 MHz current")
    return int(code), control, read_raw(folder / "bias_noise.raw")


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
        segments = filter_segments(cells)
        filter_resistance, filter_error = check_resistor(folder, header, temperature,
                                                         [(width, length) for _, width, length in segments],
                                                         "filter_resistor")
        print(f"filter rppd of {filter_resistance:.1f} ohm: noise {filter_error:+.2f}% from 4kTR", file=sys.stderr,
              flush=True)

        # bias the ring for 750 MHz out
        wire, pair = wire_capacitance(cells)
        current, frequency, swing, slopes, runs = find_bias(folder, header, netlist)

        # noise of one stage at the balanced point
        output, current_density, capacitance, vbp = run_stage(folder, header, netlist, current, wire, pair, frequency)

        # put it through the expression
        isf = isf_rms(*slopes, swing, frequency)
        stage_ring = ring_phase_noise(current_density, capacitance * swing, isf, OFFSET)

        # ring sensitivity to the bias lines
        mirror, line_slopes = ring_sensitivities(folder, header, netlist, runs)
        print("ring sensitivity: " + ", ".join(f"{line} {slope * 1e-9:+.4g} MHz/mV"
                                               for line, slope in zip(("vbp", "vbn", "vcas"), line_slopes)),
              file=sys.stderr, flush=True)

        # noise of the real bias lines as frequency noise
        code, control, vectors = run_bias(folder, header, netlist, vbp, line_slopes)
        frequencies, total, flicker, referred = noise_parts(vectors)
        print(f"bias noise at 1 MHz above {100 * SHARE_FLOOR:g}%: "
              + ", ".join(f"{name} {100 * share:.1f}%" for name, share in device_shares(vectors, OFFSET, SHARE_FLOOR)),
              file=sys.stderr, flush=True)
        filter_noise = filter_share(vectors, OFFSET, [instance for instance, _, _ in segments])
        frequency_noise = at_frequency(frequencies, total, OFFSET) * SCALE ** 2
        bias_density = at_frequency(frequencies, referred, OFFSET)
        small_signal = math.sqrt(frequency_noise / bias_density)
        if abs(small_signal / mirror - 1) > SLOPE_TOLERANCE:
            raise NoiseError(f"the bias run's df/dI is {small_signal * 1e-12:.4g} MHz/uA, the ring's {mirror * 1e-12:.4g}")
        flicker_share = at_frequency(frequencies, flicker, OFFSET) * SCALE ** 2 / frequency_noise
        corner = flicker_corner(frequencies, flicker, [whole - part for whole, part in zip(total, flicker)])
        bias_ring = bias_phase_noise(bias_density, mirror, OFFSET)
        combined = power_sum(divided(stage_ring), divided(bias_ring))
    except measure.MeasureError as error:
        print(f"Error: {error}", flush=True)
        return 1

    eta = (slopes[0] + slopes[1]) / 2 / (2 * frequency * swing * STAGES)
    print(f"rms ISF {isf:.3f}, eta {eta:.3f}; the phase noise is an estimate", file=sys.stderr, flush=True)
    measure.say("rppd_noise_error_pct", error)
    measure.say("rppd_filter_noise_error_pct", filter_error)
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
    measure.say("pn_ring_1mhz_dbc", stage_ring)
    measure.say("df_di_mhz_per_ua", mirror * 1e-12)
    measure.say("df_dvbp_mhz_per_mv", line_slopes[0] * 1e-9)
    measure.say("df_dvbn_mhz_per_mv", line_slopes[1] * 1e-9)
    measure.say("df_dvcas_mhz_per_mv", line_slopes[2] * 1e-9)
    measure.say("bias_code", code)
    measure.say("bias_vctrl_v", control)
    measure.say("bias_noise_current_pa_rthz", math.sqrt(bias_density) * 1e12)
    measure.say("bias_flicker_share_pct", 100 * flicker_share)
    measure.say("filter_noise_share_pct", 100 * filter_noise)
    measure.say("flicker_corner_hz", corner)
    measure.say("pn_stage_1mhz_dbc", divided(stage_ring))
    measure.say("pn_bias_1mhz_dbc", divided(bias_ring))
    measure.say("pn_1mhz_dbc", combined)
    return 0


if __name__ == "__main__":
    sys.exit(main())
