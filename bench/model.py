"""Fit the VCO model at one corner and compare it with the whole VCO in transistors."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL = ROOT / "model" / "vco_model.sv"
POINTS_BENCH = ROOT / "bench" / "model_points.sv"

CONTROL_GRID = [round(0.05 * k, 2) for k in range(25)]
BAND_CODES = [0, 7, 15, 23, 31]
DAC_CODES = [0, 1, 2, 4, 8, 16, 15, 23, 27, 29, 30, 31]
BITS = 5
LAW_POINTS = 8
LAW_CONTROLS = [0.0, 0.4, 0.8, 1.2]
COMPARED_CODES = [0, 8, 16, 24, 31]
COMPARED_CONTROLS = [0.2, 0.6, 1.0]

# Transient timing
# A ring at a low current is still settling three periods after its start, so each run waits
# three expected periods, and at least the 5 ns of the band benches, before it measures.
ENABLE = 0.2e-9
SETTLE = 5e-9
SETTLE_PERIODS = 3
STEP = "20p"
PERIODS = 3
WORKERS = 2


class FitError(measure.MeasureError):
    pass


# Decks

def own_text(path):
    """A project file without its title and .include lines; the cells come from the sign-off netlist."""
    return "\n".join(line for line in Path(path).read_text().split("\n")[1:] if not line.lower().startswith(".include"))


def prologue(title, header, netlist):
    # A tighter reltol, because with the default a law run stopped on 'timestep too small' at its end time.
    return "\n".join([f"* {title}", header, f'.include "{netlist}"', f".include {STANDARD_CELLS}",
                      ".option reltol=1e-4", ""])


def bias_block(tag, current, dac_out, bits="0 0 0 0 0", control=None, enable="vdd"):
    """Converter, band DAC and reference of one bias copy; a forced current sinks from vbp."""
    lines = []
    if control is None:
        control = f"vctrl_{tag}"
        lines.append(f"vctrl_{tag} vctrl_{tag} 0 0")
    lines += [
        f"vmid_{tag} vmid_{tag} 0 0.6",
        f"iref_{tag} vdd iref_{tag} 10u",
        f"rref_{tag} vdd iref_{tag} 1meg",
        f"xdac_{tag} {bits} iref_{tag} {dac_out} vcasd_{tag} enb_{tag} 0 0 vdd 0 vco_dac",
        f"xv2i_{tag} {control} vmid_{tag} 0 {enable} 0 vbp_{tag} vbn_{tag} vcas_{tag} vcasd_{tag} enb_{tag} start_{tag} vdd 0 vco_v2i",
    ]
    if current is not None:
        lines.append(f"iforce_{tag} vbp_{tag} 0 {current}")
    return lines


def code_bits(code, high="high"):
    return " ".join(high if code >> bit & 1 else "0" for bit in range(BITS))


def bias_deck(header, netlist, waves):
    """Diode law at vctrl 0 V, and the control sweep of the converter beside the DAC at each grid code."""
    lines = [prologue("converter and diode", header, netlist), "vsupply vdd 0 {vdd}", "vhigh high 0 {vddd}",
             "vaway away 0 0.6", "vsweep vsweep 0 0"]
    lines += bias_block("law", "100u", "away")
    for row, code in enumerate(BAND_CODES):
        lines += bias_block(f"g{row}", None, f"vbp_g{row}", bits=code_bits(code), control="vsweep")
    sweep_nodes = " ".join(f"v(vbp_g{row})" for row in range(len(BAND_CODES)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc iforce_law 10u 1.6m 5u", f"wrdata {waves[0]} v(vbp_law)",
              f"dc vsweep {CONTROL_GRID[0]} {CONTROL_GRID[-1]} {CONTROL_GRID[1] - CONTROL_GRID[0]:.2f}",
              f"wrdata {waves[1]} {sweep_nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Columns of a wrdata file of a DC sweep, the sweep first under the name 'sweep'."""
    columns = measure.read_columns(path, FitError)
    first = next(iter(columns))
    return {"sweep" if name == first else name: values for name, values in columns.items()}


def dac_deck(header, netlist, codes, waves):
    """Band DAC into the converter's diode with vctrl at 0 V, one copy a code, current through a sense source."""
    lines = [prologue("band DAC", header, netlist), "vsupply vdd 0 {vdd}", "vhigh high 0 {vddd}"]
    for code in codes:
        lines += bias_block(f"c{code}", None, f"dac_c{code}", bits=code_bits(code))
        lines.append(f"vsense_c{code} vbp_c{code} dac_c{code} 0")
    currents = " ".join(f"i(vsense_c{code})" for code in codes)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", f"print {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


OUTPUT_PATH = """
* output path with its loads
xring ringp ringn vbp_ring vbn_ring vcas_ring start_ring vdd 0 vco_ring
xbuffer ringp ringn clk vbn_ring enb_ring vdd 0 vco_buffer
xdivider clk fout enb_ring vdd 0 vco_divider
cvbp vbp_ring 0 8f
cvbn vbn_ring 0 8f
cclk clk 0 3f
cload fout 0 20f
xload fout_next fout vddd 0 sg13g2_inv_1
"""


def law_deck(header, netlist, code, control, stop, waves):
    """The output path on the converter and DAC blocks at one code and control voltage."""
    lines = [prologue(f"ring at code {code} and {control} V", header, netlist), "vsupply vdd 0 {vdd}",
             "vlogic vddd 0 {vddd}", "vhigh high 0 {vddd}",
             "ven en_in 0 {vddd}", "xbufen en en_in vddd 0 sg13g2_buf_2", "cen en 0 6f",
             f"vcontrol control 0 {control}", ".ic v(ringp)=0.3"]
    lines += bias_block("ring", None, "vbp_ring", bits=code_bits(code), control="control", enable="en")
    lines.append(OUTPUT_PATH)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(fout) v(vdd)",
              f"tran {STEP} {stop:.4g}", f"wrdata {waves} v(fout) v(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_deck(header, netlist, code, control, stop, waves):
    """The whole VCO in its bench fixture at one band code and control voltage."""
    parts = [prologue(f"code {code} at {control} V", header, netlist), own_text(ROOT / "circuit/vco.sp"),
             own_text(ROOT / "bench/vco_fixture.sp"),
             "vsupply vdd 0 {vdd}", "vlogic vddd 0 {vddd}",
             f"xpoint fout en vdd vddd 0 vco_fixture code={code} vctl={control} running=1",
             ".ic v(xpoint.xvco.ringp)=0.3",
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(fout) v(vdd)", f"tran {STEP} {stop:.4g}",
             f"wrdata {waves} v(fout) v(vdd)", ".endc", ".end"]
    return "\n".join(parts) + "\n"


# Runs

def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|singular matrix", log):
        raise FitError(f"ngspice failed on {path.name}; see {folder / (name + '.log')}")
    return log


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def printed(log, name):
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise FitError(f"ngspice printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise FitError(f"{name} = {found[0]} is not a number") from None


# Fits

def interpolate(x, xs, ys):
    """Linear interpolation in a table whose xs rise; outside it, an error."""
    if not xs[0] <= x <= xs[-1]:
        raise FitError(f"{x:.4g} lies outside the table ({xs[0]:.4g} to {xs[-1]:.4g})")
    for k in range(1, len(xs)):
        if x <= xs[k]:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def diode_current(vbp, law_currents, law_voltages):
    """Current of the vbp diode at a voltage, from the forced sweep (vbp falls as current rises)."""
    return interpolate(-vbp, [-v for v in law_voltages], law_currents)


def band_current(code, base, bits):
    return base + sum(bits[bit] for bit in range(BITS) if code >> bit & 1)


def converter_current(control, current, band_grid, table):
    """Bilinear G(control, band current), clamped at the table's ends as the model does."""
    def row_at(row):
        return interpolate(min(max(control, CONTROL_GRID[0]), CONTROL_GRID[-1]), CONTROL_GRID, table[row])
    if current <= band_grid[0]:
        return row_at(0)
    if current >= band_grid[-1]:
        return row_at(len(band_grid) - 1)
    row = max(k for k in range(len(band_grid) - 1) if band_grid[k] <= current)
    return interpolate(current, band_grid[row:row + 2], [row_at(row), row_at(row + 1)])


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(size):
            if k != column:
                factor = rows[k][column] / rows[column][column]
                rows[k] = [a - factor * b for a, b in zip(rows[k], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def fit_dac(currents):
    """Least-squares I_b and bit currents from the DAC's current at several codes."""
    codes = sorted(currents)
    if len(codes) < BITS + 1:
        raise FitError(f"{len(codes)} DAC codes, at least {BITS + 1} needed")
    rows = [[1.0] + [float(code >> bit & 1) for bit in range(BITS)] for code in codes]
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(BITS + 1)] for i in range(BITS + 1)]
    vector = [sum(row[i] * currents[code] for row, code in zip(rows, codes)) for i in range(BITS + 1)]
    solution = solve(matrix, vector)
    return solution[0], solution[1:]


def law_frequency(law, current):
    """ln f piecewise linear in ln I through the ring points, extended along the end segments."""
    currents = [point[0] for point in law]
    if currents != sorted(currents) or len(set(currents)) != len(currents):
        raise FitError("the ring points' currents do not rise")
    k = 0
    while k < len(law) - 2 and current > law[k + 1][0]:
        k += 1
    (i0, f0), (i1, f1) = law[k], law[k + 1]
    return math.exp(math.log(f0) + math.log(f1 / f0) * math.log(current / i0) / math.log(i1 / i0))


def local_slopes(law):
    return [math.log(f1 / f0) / math.log(i1 / i0) for (i0, f0), (i1, f1) in zip(law, law[1:])]


def settle_time(expected_hz):
    return ENABLE + max(SETTLE, SETTLE_PERIODS / expected_hz)


def stop_time(expected_hz, room=1.4):
    """Settling, then the measured periods with room for a slower ring and one more period."""
    return settle_time(expected_hz) + (room * PERIODS + 1) / expected_hz


def fout_frequency(waves_path, expected_hz):
    waves = measure.read_waves(waves_path)
    level = measure.level_of(waves, "v(vdd)")
    return measure.frequency(waves["time"], measure.column(waves, "v(fout)"), level, settle_time(expected_hz), PERIODS)


def law_settings(mirror):
    """(code, control) of each law run: the span's ends and the nearest settings to log-spaced currents between.

    The controls avoid the compared ones, so no law run repeats a compared point."""
    low, high = (0, LAW_CONTROLS[0]), (31, LAW_CONTROLS[-1])
    lowest, highest = mirror(*low), mirror(*high)
    settings = [low]
    for k in range(1, LAW_POINTS - 1):
        target = lowest * (highest / lowest) ** (k / (LAW_POINTS - 1))
        candidates = [(code, control) for control in LAW_CONTROLS for code in range(32)]
        settings.append(min(candidates, key=lambda setting: abs(math.log(mirror(*setting) / target))))
    settings.append(high)
    currents = [mirror(*setting) for setting in settings]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise FitError(f"the law runs' currents do not rise: {[round(i * 1e6, 1) for i in currents]}")
    if any(setting[1] in COMPARED_CONTROLS for setting in settings):
        raise FitError("a law run sits at a compared control voltage")
    return settings


def worst_error(pairs):
    """Largest |model / transistors - 1| in percent, with the pair it came from."""
    if not pairs:
        raise FitError("no compared points")
    return max((abs(100 * (model / spice - 1)), key) for key, spice, model in pairs)


# Parameter file

def parameter_text(corner, base, bits, band_grid, table, law):
    lines = [f"corner {corner}", f"i_base {base:.6e}", "i_bit " + " ".join(f"{bit:.6e}" for bit in bits),
             "law_current " + " ".join(f"{current:.6e}" for current, _ in law),
             "law_frequency " + " ".join(f"{frequency:.6e}" for _, frequency in law),
             "control_grid " + " ".join(f"{v:.2f}" for v in CONTROL_GRID),
             "band_grid " + " ".join(f"{i:.6e}" for i in band_grid)]
    lines += ["converter " + " ".join(f"{g:.6e}" for g in row) for row in table]
    lines.append("end")
    return "\n".join(lines) + "\n"


def run_model(folder, parameters, corner, points):
    """Frequencies of the model in Icarus at each (code, control) point."""
    image = folder / "model_points.vvp"
    compile_done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(MODEL), str(POINTS_BENCH)],
                                  capture_output=True, text=True)
    if compile_done.returncode != 0:
        raise FitError(f"iverilog failed: {compile_done.stderr.strip()[:400]}")
    point_file = folder / "model_points.txt"
    point_file.write_text("".join(f"{code} {control}\n" for code, control in points))
    done = subprocess.run(["vvp", "-n", str(image), f"+vco_parameters={parameters}", f"+vco_corner={corner}",
                           f"+points={point_file}"], capture_output=True, text=True, cwd=folder)
    (folder / "model_points.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FitError(f"the model run failed; see {folder / 'model_points.log'}")
    found = {}
    for line in done.stdout.split("\n"):
        match = re.fullmatch(r"point (\d+) (\S+) (\S+)", line.strip())
        if match:
            found[(int(match[1]), float(match[2]))] = float(match[3])
    missing = [point for point in points if point not in found]
    if missing:
        raise FitError(f"the model printed no frequency at {missing}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        print("Error: SIGNOFF_CORNER is not set", flush=True)
        return 1
    try:
        # Fit the band DAC
        log = simulate(folder, "dac", dac_deck(header, netlist, DAC_CODES, "dac.txt"))
        dac = {code: printed(log, f"i(vsense_c{code})") for code in DAC_CODES}
        base, bits = fit_dac(dac)
        dac_residual = max(abs(100 * (band_current(code, base, bits) / dac[code] - 1)) for code in DAC_CODES)

        # Fit the converter beside the DAC through the diode's law
        simulate(folder, "bias", bias_deck(header, netlist, ["diode.txt", "converter.txt"]))
        diode = read_table(folder / "diode.txt")
        diode_currents, diode_voltages = diode["sweep"], measure.column(diode, "v(vbp_law)")
        sweep = read_table(folder / "converter.txt")
        if [round(v, 3) for v in sweep["sweep"]] != [round(v, 3) for v in CONTROL_GRID]:
            raise FitError("the control sweep does not match the model's grid")
        band_grid = [band_current(code, base, bits) for code in BAND_CODES]
        table = []
        for row, current in enumerate(band_grid):
            voltages = measure.column(sweep, f"v(vbp_g{row})")
            table.append([diode_current(v, diode_currents, diode_voltages) - current for v in voltages])

        # Fit the ring's law at currents that bracket the span
        def mirror(code, control):
            current = band_current(code, base, bits)
            return current + converter_current(control, current, band_grid, table)

        # Take the law on the converter and DAC blocks themselves, so that it maps the model's current,
        # fitted on operating points, to the frequency of the ring that those blocks bias.
        settings = law_settings(mirror)
        lowest = mirror(*settings[0])

        def law_job(code, control):
            def job():
                name = f"law_{code}_{control:.1f}"
                current = mirror(code, control)
                # Expect 150 MHz at the lowest current, rising as I^0.7.
                expected = 150e6 * (current / lowest) ** 0.7
                simulate(folder, name, law_deck(header, netlist, code, control, stop_time(expected), f"{name}.txt"))
                return current, fout_frequency(folder / f"{name}.txt", expected)
            return job

        law = run_all([law_job(*setting) for setting in settings])
        slopes = local_slopes(law)

        # Write this corner's parameters
        parameters = folder / "parameters.txt"
        parameters.write_text(f"# VCO model parameters of {corner}, written by bench/model.py\n"
                              + parameter_text(corner, base, bits, band_grid, table, law))

        # Run the model in Icarus and the whole VCO in transistors at the compared points
        points = [(code, control) for code in COMPARED_CODES for control in COMPARED_CONTROLS]
        model = run_model(folder, parameters, corner, points)

        def point_job(point):
            def job():
                code, control = point
                name = f"point_{code}_{control:.1f}"
                expected = model[point]
                simulate(folder, name, point_deck(header, netlist, code, control, stop_time(expected), f"{name}.txt"))
                try:
                    return point, fout_frequency(folder / f"{name}.txt", expected)
                except measure.NoOscillation as error:
                    # Run again with room for a ring three times slower than the model, so that a circuit
                    # far from the model still gives its figure.
                    print(f"{name}: {error}; running again for longer", file=sys.stderr, flush=True)
                    stop = stop_time(expected, room=3.0)
                    simulate(folder, name, point_deck(header, netlist, code, control, stop, f"{name}.txt"))
                    return point, fout_frequency(folder / f"{name}.txt", expected)
            return job

        spice = dict(run_all([point_job(point) for point in points]))
    except measure.MeasureError as error:
        print(f"Error: {error}", flush=True)
        return 1

    # Report
    print("ring law: " + ", ".join(f"{current * 1e6:.1f} uA {f / 1e6:.1f} MHz" for current, f in law), flush=True)
    print("local slopes: " + ", ".join(f"{slope:.3f}" for slope in slopes), flush=True)
    for code, control in points:
        print(f"code {code:2d} at {control:.1f} V: transistors {spice[(code, control)] / 1e6:8.2f} MHz,"
              f" model {model[(code, control)] / 1e6:8.2f} MHz", flush=True)
    error, (code, control) = worst_error([(point, spice[point], model[point]) for point in points])
    print(f"worst point: code {code} at {control:.1f} V", flush=True)
    measure.say("f_error_pct", error)
    measure.say("i_base_ua", base * 1e6)
    for bit in range(BITS):
        measure.say(f"i_bit{bit}_ua", bits[bit] * 1e6)
    measure.say("dac_fit_residual_pct", dac_residual)
    measure.say("g_0v6_mid_band_ua", converter_current(0.6, band_grid[2], band_grid, table) * 1e6)
    measure.say("law_low_ua", law[0][0] * 1e6)
    measure.say("law_high_ua", law[-1][0] * 1e6)
    measure.say("law_slope_min", min(slopes))
    measure.say("law_slope_max", max(slopes))
    measure.say("f_31_0v6_mhz", model[(31, 0.6)] / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
