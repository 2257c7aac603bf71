# ------------------------------------------------------------------------------
# datasheet.py: writes the macro's datasheet and its plots
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG    = "signoff/saccade_tank.toml"
SPEC      = "build/signoff/saccade_tank/spec"
SWEEP     = "doc/sweep_f.csv"
OUT       = "doc"
CORNERS   = ("ss", "tt", "ff")
COLOURS   = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}
PLOT_SIZE = (8.0, 5.0)
PLOT_DPI  = 100
WIDTH     = 84

SWEEP_COLUMNS = ["corner", "source", "ratio", "f_weight", "settle_ns",
                 "overshoot_pct", "igm2_ma", "run"]
HYSTERESIS    = 1e-3
SMOOTHING     = 16


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice raw files
# ------------------------------------------------------------------------------

# Reads a binary raw file of real data into a dict of name to array.
def read_raw(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: raw file not found")
    fields = {}
    names = []
    in_variables = False
    with open(path, "rb") as stream:
        for line_number in range(1, 10001):
            line = stream.readline()
            if not line:
                raise DatasheetError(f"{path}: header ends without a Binary: line")
            try:
                text = line.decode("ascii").rstrip("\r\n")
            except UnicodeDecodeError:
                raise DatasheetError(f"{path}: header line {line_number} is not text")
            if text == "Binary:":
                break
            if text == "Values:":
                raise DatasheetError(f"{path}: ASCII raw data is not read, write it binary")

            variable = re.match(r"^\s+(\d+)\s+(\S+)\s+\S+", text)
            if in_variables and variable:
                if int(variable.group(1)) != len(names):
                    raise DatasheetError(f"{path}: variable {variable.group(2)} out of order")
                names.append(variable.group(2))
                continue
            field = re.match(r"^([A-Za-z][A-Za-z. ]*):\s*(.*)$", text)
            if not field or in_variables:
                raise DatasheetError(f"{path}: garbled header line {line_number}")
            if field.group(1) == "Variables":
                in_variables = True
            else:
                fields[field.group(1)] = field.group(2).strip()
        else:
            raise DatasheetError(f"{path}: header longer than 10000 lines")
        payload = stream.read()

    if fields.get("Flags", "").lower() != "real":
        raise DatasheetError(f"{path}: flags '{fields.get('Flags')}', only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise DatasheetError(f"{path}: no readable variable or point count")
    if count != len(names) or count < 1 or points < 1:
        raise DatasheetError(f"{path}: {len(names)} variables listed, {count} declared")
    if len(payload) != 8 * count * points:
        raise DatasheetError(f"{path}: {len(payload)} data bytes, expected {count} x {points}"
                             " doubles")
    data = numpy.frombuffer(payload, dtype="<f8")
    if not numpy.all(numpy.isfinite(data)):
        raise DatasheetError(f"{path}: NaN or infinity in the data")

    columns = data.reshape(points, count)
    vectors = {name.lower(): columns[:, index] for index, name in enumerate(names)}
    if names[0].lower() == "time" and numpy.any(numpy.diff(vectors["time"]) < 0):
        raise DatasheetError(f"{path}: time decreases")
    return vectors


def vector(vectors, name, path):
    if name not in vectors:
        raise DatasheetError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]


# ------------------------------------------------------------------------------
# Envelope and cycles
# ------------------------------------------------------------------------------

# Rising zero crossings, each after an excursion beyond the hysteresis on both
# sides, interpolated between samples.
def rising_crossings(time, signal):
    below = signal < 0.0
    candidates = numpy.nonzero(below[:-1] & ~below[1:])[0]
    kept = []
    start = 0
    for index in candidates:
        stretch = signal[start:index + 1]
        dipped = stretch.min() < -HYSTERESIS
        peaked = stretch.max() > HYSTERESIS or not kept
        if dipped and peaked:
            kept.append(index)
            start = index + 1
    kept = numpy.array(kept, dtype=int)
    if kept.size == 0:
        return kept, numpy.array([])
    t0, t1 = time[kept], time[kept + 1]
    v0, v1 = signal[kept], signal[kept + 1]
    return kept, t0 + (0.0 - v0) * (t1 - t0) / (v1 - v0)


# Peak of the signal in each cycle between rising crossings.
def envelope(time, signal):
    indices, _ = rising_crossings(time, signal)
    peak_times = []
    peaks = []
    for first, last in zip(indices[:-1], indices[1:]):
        window = signal[first + 1:last + 1]
        top = int(numpy.argmax(window))
        peak_times.append(time[first + 1 + top])
        peaks.append(window[top])
    return numpy.array(peak_times), numpy.array(peaks)


def running_mean(values, length):
    if values.size < length:
        return values
    kernel = numpy.ones(length) / length
    return numpy.convolve(values, kernel, mode="valid")


# ------------------------------------------------------------------------------
# Sign-off results
# ------------------------------------------------------------------------------

def load_config():
    path = os.path.join(ROOT, CONFIG)
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    specs = []
    corners = []
    if "include" in config:
        with open(os.path.join(ROOT, config["include"]), "rb") as stream:
            limits = tomllib.load(stream)
        specs += limits.get("spec", [])
        corners += limits.get("corner", [])
    specs += config.get("spec", [])
    corners += config.get("corner", [])
    return specs, {corner["name"]: corner for corner in corners}


# Results folder of a run: the spec folder itself or the --out folder above it.
def spec_folder(path):
    path = os.path.join(ROOT, path)
    for candidate in (path, os.path.join(path, "spec")):
        if os.path.isfile(os.path.join(candidate, "values.csv")):
            return candidate
    raise DatasheetError(f"{path}: no values.csv, not a sign-off or signoff sim run")


def read_table(folder):
    path = os.path.join(folder, "table.md")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: not found")
    rows = []
    with open(path) as stream:
        lines = [line.rstrip("\n") for line in stream if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path}: no table header")
    for line_number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: line {line_number} has {len(cells)} cells, expected 8")
        rows.append(dict(zip(["about", "limit", "worst", "unit", "where",
                              "least", "greatest", "status"], cells)))
    return rows


def read_values(folder):
    path = os.path.join(folder, "values.csv")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line_number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {line_number} has no number")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


# Figures printed as "name = number" in a run's log.
def read_figures(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: not found")
    figures = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: {match.group(1)} is not a number")
    return figures


def figure(folder, bench, corner, name, log="run.log"):
    path = os.path.join(folder, bench, corner, log)
    figures = read_figures(path)
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    return figures[name]


# Cells that a run's deck reaches, split into extracted and schematic.
def run_netlists(run):
    extracted = set()
    bodies = {}
    top = []
    current = None

    # A command bench writes its own decks, so every cell it was given counts.
    command = not os.path.isfile(os.path.join(run, "run.sp")) and \
        os.path.isfile(os.path.join(run, "command.log"))
    for name in ("cells.spice",) if command else ("run.sp", "cells.spice"):
        path = os.path.join(run, name)
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: not found")
        with open(path, errors="replace") as stream:
            for line in stream:
                words = line.split()
                if not words:
                    continue
                marked = re.match(r"^\*\s+(\S+), extracted by", line)
                if marked:
                    extracted.add(marked.group(1))
                keyword = words[0].lower()
                if keyword == ".subckt":
                    current = words[1]
                    bodies[current] = []
                    if command:
                        top.append(current)
                elif keyword == ".ends":
                    current = None
                elif keyword.startswith("x"):
                    terminals = [word for word in words[1:] if "=" not in word]
                    if terminals:
                        (bodies[current] if current else top).append(terminals[-1])

    reached = set()
    pending = list(top)
    while pending:
        name = pending.pop()
        if name in reached or name not in bodies:
            continue
        reached.add(name)
        pending += bodies[name]
    cells = set()
    with open(os.path.join(run, "cells.spice"), errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                cells.add(words[1])
    used = reached & cells
    return sorted(used & extracted), sorted(used - extracted)


def bench_runs(folder, bench):
    path = os.path.join(folder, bench)
    if not os.path.isdir(path):
        raise DatasheetError(f"{path}: no runs of bench {bench}")
    runs = sorted(entry for entry in os.listdir(path)
                  if os.path.isdir(os.path.join(path, entry)))
    if not runs:
        raise DatasheetError(f"{path}: no run folders")
    return runs


def netlist_label(folder, bench):
    extracted, schematic = run_netlists(os.path.join(folder, bench, bench_runs(folder, bench)[0]))
    schematic_text = ""
    if schematic:
        names = schematic[0] if len(schematic) == 1 else \
            ", ".join(schematic[:-1]) + " and " + schematic[-1]
        schematic_text = f"{names} as schematics"
    if not extracted:
        return schematic_text
    label = f"{', '.join(extracted)} extracted"
    label = f"{label}, with {schematic_text}" if schematic_text else label
    if bench == "model":
        label += ", and the Verilog-A model fitted to them"
    return label


# ------------------------------------------------------------------------------
# F sweep
# ------------------------------------------------------------------------------

def read_sweep(path):
    if not os.path.exists(path):
        return None
    records = []
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != SWEEP_COLUMNS:
            raise DatasheetError(f"{path}: columns {header}, expected {SWEEP_COLUMNS}")
        for line, cells in enumerate(reader, start=2):
            if not cells:
                continue
            if len(cells) != len(SWEEP_COLUMNS):
                raise DatasheetError(f"{path}: line {line} has {len(cells)} fields")
            record = dict(zip(SWEEP_COLUMNS, (cell.strip() for cell in cells)))
            if not record["corner"] or not record["run"]:
                raise DatasheetError(f"{path}: line {line} lacks a corner or a run")
            if record["source"] not in ("transistors", "model"):
                raise DatasheetError(f"{path}: line {line}, source '{record['source']}'")
            for column in ("ratio", "f_weight"):
                record[column] = sweep_number(path, line, column, record[column], False)
            for column in ("settle_ns", "overshoot_pct", "igm2_ma"):
                record[column] = sweep_number(path, line, column, record[column], True)
            records.append(record)
    if not records:
        raise DatasheetError(f"{path}: no rows")
    return records


# A figure with no value may be nan, as meas prints it, or left empty.
def sweep_number(path, line, column, text, may_lack):
    if may_lack and text.lower() in ("", "nan"):
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: line {line}, {column} '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: line {line}, {column} is not finite")
    return value


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value):
    magnitude = abs(value)
    if magnitude >= 10.0:
        return f"{value:.1f}"
    if magnitude >= 1.0:
        return f"{value:.4f}"
    return f"{value:.3f}"


def fixed(value, decimals):
    return "no value" if value is None else f"{value:.{decimals}f}"


def span(values):
    if len({number(value) for value in values}) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def bullet(text):
    return textwrap.fill(text, WIDTH, initial_indent="- ", subsequent_indent="  ",
                         break_long_words=False, break_on_hyphens=False)


def relative(path):
    absolute = os.path.abspath(path)
    if absolute.startswith(ROOT + os.sep):
        return os.path.relpath(absolute, ROOT)
    return absolute


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(figure_handle, path):
    figure_handle.tight_layout()
    figure_handle.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure_handle)


def plot_envelope(folder, path):
    figure_handle, (start_axes, step_axes) = pyplot.subplots(1, 2, figsize=PLOT_SIZE)
    for corner in CORNERS:
        raw_path = os.path.join(folder, "vco", corner, "vco.raw")
        vectors = read_raw(raw_path)
        time = vector(vectors, "time", raw_path) * 1e9
        difference = vector(vectors, "v(tp)", raw_path) - vector(vectors, "v(tn)", raw_path)
        times, peaks = envelope(time, difference)
        if peaks.size < 2:
            raise DatasheetError(f"{raw_path}: no oscillation to plot")
        for axes in (start_axes, step_axes):
            axes.plot(times, peaks, color=COLOURS[corner], linewidth=1.0, label=corner)

    start_axes.set_xlim(0, 400)
    start_axes.set_title("Start-up from EN at 10 ns", fontsize=10)
    step_axes.set_xlim(380, 700)
    step_axes.set_ylim(0.55, 0.72)
    step_axes.set_title("VREF step of 10% at 400 ns", fontsize=10)
    for axes in (start_axes, step_axes):
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("peak of v(tp) - v(tn) (V)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    save(figure_handle, path)


def plot_tuning(folder, corners, path):
    figure_handle, axes_row = pyplot.subplots(1, len(CORNERS), figsize=PLOT_SIZE, sharey=True)
    for axes, corner in zip(axes_row, CORNERS):
        raw_path = os.path.join(folder, "tuning", corner, "tuning.raw")
        vectors = read_raw(raw_path)
        time = vector(vectors, "time", raw_path) * 1e9
        difference = vector(vectors, "v(tp)", raw_path) - vector(vectors, "v(tn)", raw_path)
        vtune = vector(vectors, "v(vtune)", raw_path)
        threshold = 0.5 * float(corners[corner]["vdd"])
        bit0 = vector(vectors, "v(b0)", raw_path) > threshold
        bit1 = vector(vectors, "v(b1)", raw_path) > threshold
        code = bit0.astype(int) + 2 * bit1.astype(int)

        # cycles while VTUNE ramps and the code holds
        _, crossings = rising_crossings(time, difference)
        starts, ends = crossings[:-1], crossings[1:]
        middles = 0.5 * (starts + ends)
        frequency = 1.0 / (ends - starts)
        step = numpy.interp(ends, time, vtune) - numpy.interp(starts, time, vtune)
        moving = numpy.abs(step) > 5e-4
        code_start = code[numpy.searchsorted(time, starts)]
        code_end = code[numpy.minimum(numpy.searchsorted(time, ends), time.size - 1)]
        for bank_code in range(4):
            chosen = moving & (code_start == bank_code) & (code_end == bank_code)
            if numpy.count_nonzero(chosen) <= SMOOTHING:
                raise DatasheetError(f"{raw_path}: no VTUNE ramp found for code {bank_code}")
            order = numpy.argsort(middles[chosen])
            volts = running_mean(numpy.interp(middles[chosen][order], time, vtune), SMOOTHING)
            gigahertz = running_mean(frequency[chosen][order], SMOOTHING)
            axes.plot(volts, gigahertz, linewidth=1.0, label=f"code {bank_code:02b}")

        axes.axhspan(2.400, 2.4835, color="0.85", zorder=0)
        axes.set_title(corner, fontsize=10)
        axes.set_xlabel("VTUNE (V)")
        axes.grid(True, linewidth=0.3)
    axes_row[0].set_ylabel("frequency (GHz)")
    axes_row[0].legend(fontsize=8)
    save(figure_handle, path)


def plot_sweep(records, path):
    figure_handle, axes = pyplot.subplots(figsize=PLOT_SIZE)
    corners = sorted({record["corner"] for record in records}, key=corner_order)
    for corner in corners:
        for source, style in (("transistors", "o-"), ("model", "s--")):
            points = sorted((record["f_weight"], record["settle_ns"]) for record in records
                            if record["corner"] == corner and record["source"] == source
                            and record["settle_ns"] is not None)
            if points:
                weights, times = zip(*points)
                axes.plot(weights, times, style, color=COLOURS.get(corner),
                          markersize=4, linewidth=1.0, label=f"{corner}, {source}")
    axes.set_xlabel("F")
    axes.set_ylabel("2% settling time after the VREF step (ns)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure_handle, path)


def corner_order(corner):
    return (CORNERS.index(corner), corner) if corner in CORNERS else (len(CORNERS), corner)


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

DESCRIPTION = """\
saccade-tank is a 2.44 GHz LC VCO hard macro on SKY130 for a low-power radio
transceiver. An NMOS cross-coupled pair drives a differential tank made of an
off-core 2 nH coil, AC-coupled pfet_01v8 inversion-mode varactors and a 2-bit
cap_mim_m3_1 bank. The amplitude loop uses loss-control feedback. A peak
detector and its replica measure the envelope, a two-stage Miller OTA integrates
the error onto the tail gate VCTRL, and a degenerated Gm2 cell feeds the same
error straight into the tail current through a mirror of gain 27.5, so the
detected amplitude also acts on the tank's loss at once.

The pair, tail, varactors, bank and detector are drawn as one core, vco_core,
whose tank is an RF layout with TP and TN on metal5 straps. Every bench of the
whole macro simulates the core from its capacitance-only extracted layout, with
the straps' estimated inductance in the hookup. The
integrator, the Gm2 cell and the bias block are schematics with junction areas
and wire-load estimates. The macro has no logic. EN and B1:B0 are static pins
and the enable sequence is analog, so there is no RTL, Icarus bench or OpenROAD
flow.

```
                 VDD (coil centre tap)
                  |
      +---- coil 2 nH, Q 10 (off core, in benches) ----+
      |                                                |
     TP ----+--------------+---------------+---------- TN
            |              |               |
        core_pair      tank_caps        env_det ---- ERRP, ERRN ----+--------------+
        (drawn together as vco_core)                                |              |
        pair, tail,    varactors,       followers,                  |              |
        EN switch      MIM bank         replica,               integrator      gm2_cell
            |              |            error network          Miller OTA      PMOS pair,
           SRC <-----------|-------------------------------------|- 27.5 x i ---LVT mirror
            |         VTUNE, B1:B0                               |
        tail gate = VCTRL <--------------------------------------+
                                 bias: IBIAS master, EN gating, VCTRL preset
```"""

PINS = [
    ["VDD",    "supply",       "1.62", "1.8",  "1.98", "V",  "supply of the macro and the coil's centre tap"],
    ["VSS",    "supply",       "",     "0",    "",     "V",  "ground"],
    ["TP, TN", "analog inout", "",     "VDD",  "",     "V",  "coil ends and LO outputs, common mode at VDD"],
    ["VTUNE",  "analog in",    "0.2",  "",     "1.6",  "V",  "tuning, frequency falls as VTUNE rises"],
    ["B1, B0", "static in",    "0",    "",     "VDD",  "V",  "bank code, 1 adds about 125 fF per LSB"],
    ["EN",     "static in",    "0",    "",     "VDD",  "V",  "high runs the macro, low turns it off and presets VCTRL"],
    ["IBIAS",  "analog in",    "",     "20",   "",     "uA", "sunk, from a source of at least 1 MOhm"],
    ["VREF",   "analog in",    "",     "0.60", "",     "V",  "0.6 V peak differential setpoint, through 1 kOhm"],
    ["VCTRL",  "analog out",   "",     "",     "",     "",   "tail gate, for a slaved Q-enhanced filter"],
]

HOOKUP = [
    ["coil across TP and TN",   "2 nH, two uncoupled 1 nH halves, 307 ohm in parallel (Q 10)"],
    ["load on TP and on TN",    "25 fF each"],
    ["load on VCTRL",           "0.5 pF"],
    ["IBIAS source",            "20 uA from its own supply, 1 MOhm in parallel"],
    ["VREF source",             "0.6 V through 1 kOhm"],
    ["EN, B0, B1, VTUNE drive", "through 1 kOhm each"],
    ["start-up kick",           "10 uA for 1 ns into TP, 5 ns after EN"],
]


def electrical_section(specs, sources):
    by_about = {spec["about"]: spec for spec in specs}
    rows = []
    seen = set()
    for folder, label in sources:
        values = read_values(folder)
        for line in read_table(folder):
            spec = by_about.get(line["about"])
            if spec is None:
                raise DatasheetError(f"{folder}: row '{line['about']}' is not in {CONFIG}")
            measured = values.get(spec["name"], [])
            if not measured and line["status"] != "not measured":
                raise DatasheetError(f"{folder}: row {spec['name']} has no values")

            # Later runs only fill rows that the sign-off run lacks.
            if spec["name"] in seen or (label != sources[0][1] and not measured):
                continue
            seen.add(spec["name"])
            rows.append((spec, line, measured, folder, label))

    body = []
    for spec, line, measured, folder, label in rows:
        bench = spec["figure"].split(".")[0]
        status = re.sub(r" on the (schematic|extracted layout)", "", line["status"])
        typical, low, high, source, netlist = "", "", "", "not run", ""
        if measured:
            at_tt = [value for where, value in measured if where.split(",")[0] == "tt"]
            every = [value for _, value in measured]
            typical = span(at_tt) if at_tt else ""
            if {where.split(",")[0] for where, _ in measured} - {"tt"}:
                low, high = number(min(every)), number(max(every))
            notes = [where.split(", ", 1)[1] for where, _ in measured if ", " in where]
            if notes:
                typical = f"{typical} ({notes[0]})"
            source = f"{bench} bench, {label}"
            netlist = netlist_label(folder, bench)
        body.append([f"`{spec['name']}`", spec["about"], limit_text(spec), low, typical, high,
                     spec.get("unit", ""), source, netlist, status])

    blocks = [
        paragraph(f"The rows of {CONFIG} are listed below with their limits and values. Min "
                  "and max are the least and greatest value over the corners at which a row "
                  "runs, and typ is its value at tt. The source names the bench and its run, "
                  "and the netlist column is read from that run's own deck and cells."),
        table(["Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Netlist",
               "Status"], body),
        paragraph(f"Every run is of {CONFIG}, and its rows were matched to that file. The runs "
                  "are in the following folders."),
        "\n".join(bullet(f"{label}: {relative(folder)}") for folder, label in sources),
    ]
    missing = [spec["name"] for spec in specs if spec["name"] not in seen]
    if missing:
        names = ", ".join(f"`{name}`" for name in missing)
        subject = f"The rows {names} are" if len(missing) > 1 else f"The row {names} is"
        blocks.append(paragraph(f"{subject} in the configuration but in none of these runs."))
    return "\n\n".join(blocks)


def loop_section(folder, sweep, sweep_path):
    # factors fitted by the model bench of the sign-off run
    def fitted(name, scale=1.0, decimals=3):
        return " / ".join(f"{figure(folder, 'model', corner, name, 'command.log') * scale:.{decimals}f}"
                          for corner in CORNERS)

    per_corner = " / ".join(CORNERS)
    factors = [
        ["K", "tank amplitude per tail current", fitted("tank_k_v_per_ma", 1e3, 1), "mV/mA",
         "tail fit, oscillating core"],
        ["k", "detector gain dVENV/dA", fitted("det_k"), "V/V", "oscillating core"],
        ["a", "error network gain into ERRP-ERRN", fitted("err_gain"), "V/V",
         "oscillating core"],
        ["N Gm2", "slope of the Gm2 output at balance", fitted("gm2_gain_ms", 1.0, 1), "mS",
         "Gm2 fit"],
        ["F", "loop gain of the Gm2 path alone", fitted("f_weight"), "", "K k a N Gm2"],
        ["w_I", "integrating loop's gain", fitted("w_i_per_us", 1.0, 0), "1/us",
         "K k a gm_t Gm1/C_int"],
    ]
    blocks = [
        paragraph("The integrator removes the static error, and the Gm2 path adds a "
                  "proportional term whose weight F is the loop gain of that path on its own."),
        "    F = K k a N Gm2",
        paragraph(f"The factors are listed in the following table at {per_corner}. They are "
                  "fitted by the model bench of the sign-off run in "
                  f"{relative(folder)} from block benches of the extracted core and the "
                  "schematic integrator, Gm2 cell and bias block at the same corner."),
        table(["Factor", "Meaning", f"Value ({per_corner})", "Unit", "Source"], factors),
    ]
    if sweep is None:
        blocks.append(paragraph(f"The F sweep has no results file ({SWEEP} is absent), so "
                                "settling time and Gm2 current over F are not listed."))
        return "\n\n".join(blocks)

    body = []
    for record in sorted(sweep, key=lambda item: (corner_order(item["corner"]),
                                                  item["source"], item["f_weight"])):
        body.append([record["corner"], record["source"], f"{record['ratio']:g}",
                     f"{record['f_weight']:.3f}", fixed(record["settle_ns"], 1),
                     fixed(record["overshoot_pct"], 3), fixed(record["igm2_ma"], 2),
                     record["run"]])
    blocks += [
        paragraph(f"The F sweep in {relative(sweep_path)} is listed below. Rows marked "
                  "transistors come from the whole macro with vco_core extracted and the "
                  "integrator, gm2_cell and bias as schematics, and rows marked model come "
                  "from the Verilog-A model. The run column names each row's run. The "
                  "sweep was run at 72df578 on the core drawn before its RF redraw, with "
                  "C_int at 1.27 pF, and has not been rerun since."),
        table(["Corner", "Source", "Ratio", "F", "Settling (ns)", "Overshoot (%)",
               "Gm2 current (mA)", "Run"], body),
    ]
    return "\n\n".join(blocks)


def standby_folder(sources):
    for folder, label in sources:
        if os.path.isdir(os.path.join(folder, "standby")):
            return folder, label
    return None, None


def supply_section(folder, sources, corners):
    running = {corner: figure(folder, "vco", corner, "idd_ma", log="post.log")
               for corner in CORNERS}
    blocks = [
        paragraph("The supply current is the mean current of the VDD source, which feeds the "
                  "macro and the coil's centre tap. With EN high it is read from the vco bench "
                  f"over 300 to 390 ns, in the sign-off run's {relative(folder)}/vco "
                  f"({netlist_label(folder, 'vco')}). The specification's limit of 7 mA holds "
                  "at tt only, and ss and ff are given for reference."),
    ]

    disabled, label = standby_folder(sources)
    if disabled is None:
        blocks += [
            paragraph("No run of the standby bench is among the runs read, so the current "
                      "with EN low is not listed."),
            table(["Corner", "EN high (mA)"],
                  [[corner, f"{running[corner]:.2f}"] for corner in CORNERS]),
        ]
        return "\n\n".join(blocks)

    standby = {}
    for corner in CORNERS:
        path = os.path.join(disabled, "standby", corner, "run.log")
        standby[corner] = read_figures(path)
        for name in ("idd_off_ua", "vref_off_ua", "ibias_off_ua", "ibias_pin_v",
                     "bank0_mid_v", "bank1_mid_v", "en_max_v"):
            if name not in standby[corner]:
                raise DatasheetError(f"{path}: no figure {name}")
    body = []
    for corner in CORNERS:
        figures = standby[corner]
        body.append([corner, f"{running[corner]:.2f}", f"{figures['idd_off_ua']:.1f}",
                     f"{figures['vref_off_ua']:.1f}",
                     f"{figures['idd_off_ua'] - figures['vref_off_ua']:.1f}",
                     f"{figures['ibias_off_ua']:.1f}", f"{figures['ibias_pin_v']:.2f}"])
    blocks += [
        paragraph("With EN low it is read from the standby bench over 200 to 300 ns, with EN "
                  "held low through its 1 kOhm and bank code 01. The run is the " + label
                  + f" in {relative(disabled)}/standby ({netlist_label(disabled, 'standby')}). "
                  "Both are given in the following table, with the currents that flow while "
                  "the macro is disabled."),
        table(["Corner", "EN high (mA)", "EN low (uA)", "Out of VREF (uA)",
               "Dividers and leakage (uA)", "Into IBIAS (uA)", "IBIAS pin (V)"], body),
        paragraph("While EN is low the tail is cut and NBIAS is held at VSS, so every current "
                  "sink of the detector, the integrator and the Gm2 cell is off. Three currents "
                  "remain."),
        "\n".join([
            bullet("Each bank bit has a divider of two 100 kOhm resistors from VDD to VSS. An "
                   "off bit draws about VDD/200 kOhm through it, and an on bit, whose NMOS pulls "
                   "the midpoint to VSS, about VDD/100 kOhm, so the standby current depends on "
                   "the code. At code 01 the midpoints sit at "
                   + " / ".join(f"{standby[corner]['bank0_mid_v']:.3f}" for corner in CORNERS)
                   + " V (bit 0) and "
                   + " / ".join(f"{standby[corner]['bank1_mid_v']:.3f}" for corner in CORNERS)
                   + " V (bit 1) at ss / tt / ff."),
            bullet("The peak followers and the replica still conduct, because TP and TN sit at "
                   "VDD. With the network's switch open, their current flows through the error "
                   "network and out of the VREF pin into the reference source."),
            bullet("IBIAS flows from its own source into the preset replica, which holds VCTRL "
                   "at the preset voltage. This current is not part of the supply current."),
        ]),
        paragraph("The remainder after the VREF current is the dividers' share, and leakage is "
                  "within it. EN stays under "
                  f"{max(standby[corner]['en_max_v'] for corner in CORNERS) * 1e6:.1f} uV in "
                  "every run."),
    ]

    # IBIAS beyond the supply
    pinned = [corner for corner in CORNERS
              if standby[corner]["ibias_pin_v"] > float(corners[corner]["vdd"])]
    if pinned:
        blocks.append(paragraph(
            "Note that at " + ", ".join(pinned) + " the IBIAS pin rises above VDD, to "
            + ", ".join(f"{standby[corner]['ibias_pin_v']:.2f} V" for corner in pinned)
            + ", and takes only "
            + ", ".join(f"{standby[corner]['ibias_off_ua']:.1f} uA" for corner in pinned)
            + " including the 1 MOhm in parallel with the source. The steering switch into "
            "the preset replica, whose gate is at VDD, cannot pass 20 uA there, and the "
            "benches' ideal current source drives the pin past the supply. A real source "
            "would run out of compliance at VDD instead."))
    return "\n\n".join(blocks)


def plots_section(folder, sweep, sweep_path):
    blocks = [
        paragraph("The envelope below is the peak of v(tp) - v(tn) in each cycle of the vco "
                  f"bench at ss, tt and ff, from the sign-off run's "
                  f"{relative(folder)}/vco/CORNER/vco.raw ({netlist_label(folder, 'vco')}). EN "
                  "rises at 10 ns and VREF steps up by 10% at 400 ns."),
        "![Envelope at start-up and after the reference step](envelope.png)",
        paragraph("The tuning curves below give the frequency of each cycle during each bank "
                  "code's VTUNE ramp in the tuning bench, averaged over "
                  f"{SMOOTHING} cycles, from the sign-off run's "
                  f"{relative(folder)}/tuning/CORNER/tuning.raw "
                  f"({netlist_label(folder, 'tuning')}). The grey band is 2.400 to 2.4835 GHz."),
        "![Frequency against VTUNE for each bank code](tuning.png)",
    ]
    if sweep is None:
        blocks.append(paragraph("The plot of settling time against F is not drawn, because "
                                f"{SWEEP} is absent."))
    else:
        blocks += [
            paragraph("The settling time below is plotted against F from the F sweep in "
                      f"{relative(sweep_path)}, with transistors and model on the same axes. "
                      "Each point's run is named in section 5."),
            "![Settling time against F](sweep_f.png)",
        ]
    return "\n\n".join(blocks)


def write_datasheet(arguments, command):
    specs, corners = load_config()
    folder = spec_folder(arguments.spec)
    sources = [(folder, "sign-off run")]
    for index, extra in enumerate(arguments.run, start=1):
        sources.append((spec_folder(extra), f"signoff sim run {index}"))
    sweep_path = os.path.join(ROOT, arguments.sweep)
    sweep = read_sweep(sweep_path)
    out = os.path.join(ROOT, arguments.out)
    layout_png = os.path.join(out, "vco_core_layout.png")
    if not os.path.isfile(layout_png):
        raise DatasheetError(f"{layout_png}: not found, run make layout-png")

    # plots
    plot_envelope(folder, os.path.join(out, "envelope.png"))
    plot_tuning(folder, corners, os.path.join(out, "tuning.png"))
    sweep_png = os.path.join(out, "sweep_f.png")
    if sweep is not None:
        plot_sweep(sweep, sweep_png)
    elif os.path.exists(sweep_png):
        os.remove(sweep_png)

    # sections
    corner_rows = [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                    corner.get("res", "typical"), corner.get("cap", "typical")]
                   for name, corner in sorted(corners.items(),
                                              key=lambda item: corner_order(item[0]))]
    blocks = [
        "# saccade-tank datasheet",
        paragraph(f"This file is generated by `make datasheet`, which runs `{command}`. It "
                  f"is written from the sign-off run in {relative(folder)}, the runs named in "
                  f"section 4 and the F sweep's {SWEEP} where present. Edit the generator, not "
                  "this file."),
        "## 1. Description",
        DESCRIPTION,
        "## 2. Pins",
        paragraph("The macro's pins are listed below. The coil, the loads and the source "
                  "impedances belong to the benches."),
        table(["Pin", "Direction", "Min", "Typ", "Max", "Unit", "Use"], PINS),
        "## 3. Operating conditions",
        paragraph(f"The macro is characterized at the corners below, which {CONFIG} takes from "
                  "the specification's limits."),
        table(["Corner", "Process", "VDD (V)", "Temp (C)", "Resistors", "Capacitors"],
              corner_rows),
        paragraph("Every bench of the whole macro places it in the same hookup, listed below."),
        table(["Item", "Value"], HOOKUP),
        "## 4. Electrical characteristics",
        electrical_section(specs, sources),
        "## 5. Loop and F",
        loop_section(folder, sweep, sweep_path),
        "## 6. Supply current",
        supply_section(folder, sources, corners),
        "## 7. Plots",
        plots_section(folder, sweep, sweep_path),
        "## 8. Layout",
        paragraph("The core (pair, tail, varactors, bank and detector) is drawn in Magic by "
                  "layout/vco_core.tcl and signed off by signoff/vco_core.toml (DRC, LVS and "
                  "extraction). The picture below is drawn from build/layout/vco_core.gds by "
                  "`make layout-png`. The coil, the integrator, the Gm2 cell and the bias block "
                  "are not part of the drawn core."),
        "![vco_core layout](vco_core_layout.png)",
    ]
    with open(os.path.join(out, "datasheet.md"), "w") as stream:
        stream.write("\n\n".join(blocks) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md and its plots.")
    parser.add_argument("--spec", default=SPEC, help="results folder of the sign-off run")
    parser.add_argument("--run", action="append", default=[],
                        help="a signoff sim output folder, for rows absent from the sign-off run")
    parser.add_argument("--sweep", default=SWEEP, help="results file of the F sweep")
    parser.add_argument("--out", default=OUT, help="folder for datasheet.md and the plots")
    arguments = parser.parse_args()
    command = " ".join(["doc/datasheet.py"] + sys.argv[1:])
    try:
        write_datasheet(arguments, command)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
