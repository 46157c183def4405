# ----------------------------------------------------------------------------
# datasheet.py : datasheet tables and plots from the run outputs
# ----------------------------------------------------------------------------
import argparse
import csv
import datetime
import io
import itertools
import json
import math
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from palna.network import COIL_Q  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

TOP = "palna"
BLOCKS = ("palna_lna", "palna_pa", "palna_bias", "palna_net")
SWITCHING = ("frontend_turn_on", "frontend_recovery")
DECODE = ("bias_lna_off", "bias_pa_delay", "bias_pa_stop", "bias_receive_order", "bias_settle")
POWER = ("rx_power", "rx_lna_current_low", "tx_lna_current", "tx_pae")
AGREEMENT = "model_nf"

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
MODEL_COLUMNS = {
    "band": ("corner", "frequency_ghz", "rx_nf_db", "rx_gain_db", "rx_s11_db", "tx_gain_db",
             "tx_antenna_match_db"),
    "transistor_band": ("corner", "frequency_ghz", "rx_nf_db", "rx_gain_db", "rx_s11_db"),
    "compression": ("corner", "source", "drive_dbm", "pout_dbm", "pae_pct"),
    "coil_q": ("corner", "q", "rx_nf_db", "rx_gain_db", "tx_pae_pct", "stress_v"),
    "agreement": ("corner", "model_nf_db", "transistor_nf_db", "error_db"),
}
TEXT_COLUMNS = ("corner", "source")
COMPRESSION_SOURCES = ("model", "tx bench")
BAND_GHZ = (2.40, 2.4835)

# decimals printed for each unit
DECIMALS = {"dB": 2, "dBm": 2, "%": 1, "V": 3, "mA": 3, "uA": 2, "mW": 2, "ns": 1, "": 3}

PLOT_SIZE = (8.0, 5.0)
PLOT_DPI = 100


class InputError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def fail(path, message):
    raise InputError(f"{shown(path)}: {message}")


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list
    samples: int
    stretch: bool
    cell: str
    at: dict = field(default_factory=dict)


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    corner_table: list
    rows: list
    extracted: bool

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        fail(self.path, f"no [[spec]] row named {name}")


def read_parsed(path, parse):
    if not path.is_file():
        fail(path, "missing")
    try:
        return parse(path.read_text())
    except ValueError as error:
        fail(path, f"does not parse ({error})")


def read_toml(path):
    return read_parsed(path, tomllib.loads)


def read_config(path, root=ROOT):
    """Rows and corners of a sign-off configuration, its included files first."""
    path = Path(path)
    own = read_toml(path)
    included = own.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = [(root / name, read_toml(root / name)) for name in included] + [(path, own)]

    corners, rows = [], []
    for part_path, part in parts:
        for corner in part.get("corner", []):
            corners.append(corner)
        for entry in part.get("spec", []):
            if "statistic" in entry:
                fail(part_path, f"row {entry.get('name')} uses a statistic, which the datasheet does not print")
            try:
                rows.append(Row(
                    name=entry["name"],
                    figure=entry["figure"],
                    about=entry.get("about", entry["name"]),
                    unit=entry.get("unit", ""),
                    minimum=entry.get("min"),
                    maximum=entry.get("max"),
                    corners=list(entry.get("corners", [])),
                    samples=int(entry.get("samples", 0)),
                    stretch=bool(entry.get("stretch", False)),
                    cell=entry.get("cell", ""),
                    at={name: list(values) if isinstance(values, list) else [values]
                        for name, values in entry.get("at", {}).items()},
                ))
            except KeyError as error:
                fail(part_path, f"a [[spec]] row has no {error.args[0]}")
    if not corners:
        fail(path, "no [[corner]] in the file or its includes")
    library = own.get("library", {})
    return Config(name=path.stem, path=path, corners=[corner["name"] for corner in corners],
                  corner_table=corners, rows=rows, extracted="extracted" in library or "layout" in library)


# ----------------------------------------------------------------------------
# Sign-off runs
# ----------------------------------------------------------------------------
@dataclass
class Result:
    row: Row
    run: str
    source: str
    values: dict = field(default_factory=dict)

    @property
    def mismatch(self):
        return self.row.samples > 0


def at_text(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def expected_places(row, config):
    """Where sign-off reports a row: 'tt', 'tt sample 3' or 'tt name=value'."""
    if row.samples:
        return [f"{corner} sample {index}" for corner in (row.corners or config.corners[:1])
                for index in range(1, row.samples + 1)]
    corners = list(row.corners or config.corners)
    if not row.at:
        return corners
    combinations = itertools.product(*([f"{name}={at_text(value)}" for value in values]
                                       for name, values in row.at.items()))
    settings = [" ".join(combination) for combination in combinations]
    return [f"{corner} {setting}" for corner in corners for setting in settings]


def source_of(netlist, row, config, path):
    if row.figure.startswith("model."):
        return "model against extracted layout"
    if netlist == "layout" or (netlist == "configured" and config.extracted):
        return "extracted layout"
    if netlist in ("schematic", "configured"):
        return "schematic"
    fail(path, f"row {row.name}: netlist {netlist!r} is not schematic, layout or configured")


def read_values(path, config):
    """Every row of a configuration from its values.csv, keyed by row name."""
    path = Path(path)
    if not path.is_file():
        fail(path, "missing; run `make signoff` or `signoff run " + shown(config.path) + "`")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        fail(path, "empty")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        fail(path, f"missing column {', '.join(missing)}")
    column = {name: header.index(name) for name in VALUE_COLUMNS}

    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(header):
            fail(path, f"line {number} has {len(line)} fields under {len(header)} columns")
        name, where, text, unit, netlist = (line[column[key]].strip() for key in VALUE_COLUMNS)
        try:
            value = float(text)
        except ValueError:
            fail(path, f"line {number}: value {text!r} of {name} does not parse")
        if not math.isfinite(value):
            fail(path, f"line {number}: value {text!r} of {name} is not a number")
        if (name, where) in found:
            fail(path, f"line {number}: {name} at {where} given twice")
        found[(name, where)] = (value, unit, netlist)

    known = {row.name for row in config.rows}
    strays = sorted({name for name, _ in found if name not in known})
    if strays:
        fail(path, f"rows {', '.join(strays)} are not in {shown(config.path)}, so the run and the "
                   f"configuration differ")

    results = {}
    for row in config.rows:
        result = None
        for where in expected_places(row, config):
            if (row.name, where) not in found:
                fail(path, f"no row {row.name} at {where}")
            value, unit, netlist = found[(row.name, where)]
            if unit != row.unit:
                fail(path, f"row {row.name} at {where} is in {unit!r}, the configuration says {row.unit!r}")
            if result is None:
                result = Result(row, config.name, source_of(netlist, row, config, path))
            result.values[where] = value
        results[row.name] = result
    return results


def read_report(path):
    path = Path(path)
    report = read_json(path)
    if "figures" not in report or "verdict" not in report:
        fail(path, "no figures or no verdict")
    return report


def read_json(path):
    return read_parsed(path, json.loads)


# ----------------------------------------------------------------------------
# Model outputs
# ----------------------------------------------------------------------------
def read_model_file(path, columns):
    """Generator comment and rows of one of the model's CSV files."""
    path = Path(path)
    if not path.is_file():
        fail(path, "missing; run `make model`")
    lines = path.read_text().splitlines()
    if not lines:
        fail(path, "empty")
    if not lines[0].startswith("#"):
        fail(path, "the first line must be a comment naming the generator")
    generator = lines[0].lstrip("#").strip()
    body = list(csv.reader([line for line in lines[1:] if line.strip()]))
    if not body:
        fail(path, "no header line")
    header = [name.strip() for name in body[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        fail(path, f"missing column {', '.join(missing)}")
    if len(body) < 2:
        fail(path, "no rows")

    rows = []
    for number, line in enumerate(body[1:], start=3):
        if len(line) != len(header):
            fail(path, f"line {number} has {len(line)} fields under {len(header)} columns")
        record = {}
        for name in columns:
            text = line[header.index(name)].strip()
            if name in TEXT_COLUMNS:
                record[name] = text
                continue
            try:
                record[name] = float(text)
            except ValueError:
                fail(path, f"line {number}: {name} {text!r} does not parse")
            if not math.isfinite(record[name]):
                fail(path, f"line {number}: {name} {text!r} is not a number")
        rows.append(record)
    return generator, rows


def by_corner(path, rows, corners, key=None):
    """Rows of each corner, in the order of the corners, sorted on key."""
    grouped = {corner: [] for corner in corners}
    for record in rows:
        if record["corner"] not in grouped:
            fail(path, f"corner {record['corner']!r} is not a corner of the sign-off runs")
        grouped[record["corner"]].append(record)
    for corner, records in grouped.items():
        if not records:
            fail(path, f"no row at {corner}")
        if key:
            records.sort(key=lambda record: record[key])
    return grouped


def read_model(folder, corners):
    folder = Path(folder)
    files, generators = {}, {}
    for name, columns in MODEL_COLUMNS.items():
        path = folder / f"{name}.csv"
        generators[name], rows = read_model_file(path, columns)
        files[name] = (path, rows)

    model = {}
    for name in ("band", "transistor_band", "coil_q"):
        path, rows = files[name]
        key = "q" if name == "coil_q" else "frequency_ghz"
        model[name] = by_corner(path, rows, corners, key)

    # transistor points must sit on the model's frequency grid
    path = files["transistor_band"][0]
    for corner in corners:
        grid = [round(record["frequency_ghz"], 6) for record in model["band"][corner]]
        points = [round(record["frequency_ghz"], 6) for record in model["transistor_band"][corner]]
        if points != grid:
            fail(path, f"the frequencies at {corner} differ from band.csv")
        if grid[0] > BAND_GHZ[0] or grid[-1] < BAND_GHZ[1]:
            fail(files["band"][0], f"the sweep at {corner} does not cover {BAND_GHZ[0]} to {BAND_GHZ[1]} GHz")

    path, rows = files["compression"]
    model["compression"] = {}
    for corner, records in by_corner(path, rows, corners, "drive_dbm").items():
        split = {source: [record for record in records if record["source"] == source]
                 for source in COMPRESSION_SOURCES}
        strays = {record["source"] for record in records} - set(COMPRESSION_SOURCES)
        if strays:
            fail(path, f"source {', '.join(sorted(strays))} is neither model nor tx bench")
        for source, chosen in split.items():
            if not chosen:
                fail(path, f"no {source} row at {corner}")
        model["compression"][corner] = split

    path, rows = files["agreement"]
    model["agreement"] = by_corner(path, rows, corners)
    for corner, records in model["agreement"].items():
        if len(records) != 1:
            fail(path, f"{len(records)} rows at {corner}, one expected")

    model["generators"] = generators
    model["paths"] = [path for path, _ in files.values()]
    return model


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def margin(value, minimum, maximum):
    """Distance inside the limits, negative when a limit is missed."""
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    return min(margins) if margins else None


def place_order(where, corners):
    corner, _, rest = where.partition(" ")
    rank = corners.index(corner) if corner in corners else len(corners)
    sample = int(rest.split()[1]) if rest.startswith("sample ") else 0
    return rank, sample, rest


def worst(values, minimum, maximum, corners):
    """(where, value) with the least margin; without limits, the largest.

    Ties go to the first corner in the configuration's order, so the answer
    does not depend on the order of the input rows.
    """
    def key(item):
        where, value = item
        rank = margin(value, minimum, maximum)
        return (rank if rank is not None else -value, place_order(where, corners))

    return min(values.items(), key=key)


def met(result):
    return all((margin(value, result.row.minimum, result.row.maximum) or 0) >= 0
               for value in result.values.values())


def spread(values):
    samples = list(values)
    return {
        "count": len(samples),
        "mean": statistics.fmean(samples),
        "sigma": statistics.stdev(samples) if len(samples) > 1 else 0.0,
        "least": min(samples),
        "greatest": max(samples),
    }


def summary(result, corners):
    """Minimum, typical and maximum of a row, and its worst place."""
    values = result.values
    if result.mismatch:
        stats = spread(values.values())
        typical = stats["mean"]
    elif result.row.at:
        at_typical = {where: value for where, value in values.items() if where.split(" ")[0] == corners[0]}
        typical = worst(at_typical, result.row.minimum, result.row.maximum, corners)[1] if at_typical else None
    else:
        typical = values.get(corners[0])
    where, value = worst(values, result.row.minimum, result.row.maximum, corners)
    return {"min": min(values.values()), "typ": typical, "max": max(values.values()),
            "worst_where": where, "worst": value}


def number(value, unit):
    if value is None:
        return ""
    return f"{value:.{DECIMALS.get(unit, 3)}f}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return "none"


def result_text(result, corners):
    if result.row.minimum is None and result.row.maximum is None:
        verdict = "no limit"
    else:
        verdict = "met" if met(result) else "missed"
    if result.row.stretch:
        verdict = f"stretch, {verdict}"
    if result.mismatch:
        stats = spread(result.values.values())
        return f"{verdict}, {stats['count']} samples, sigma {number(stats['sigma'], result.row.unit)}"
    if result.row.at:
        settings = "; ".join(f"{name} {', '.join(at_text(value) for value in values)}"
                             for name, values in result.row.at.items())
        verdict = f"{verdict}, at {settings}"
    if result.row.corners:
        return f"{verdict}, {', '.join(result.row.corners)} only"
    return verdict


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def grid_table(header, rows, widths):
    """Grid table with every cell wrapped to at most its column's width."""
    cells = [[textwrap.wrap(str(text), width, break_long_words=False) or [""]
              for text, width in zip(line, widths)] for line in [header] + rows]
    sizes = [max(len(part) for line in cells for part in line[index])
             for index in range(len(widths))]
    rule = "+" + "+".join("-" * (size + 2) for size in sizes) + "+"
    heading_rule = rule.replace("-", "=")
    out = [rule]
    for index, line in enumerate(cells):
        for depth in range(max(len(cell) for cell in line)):
            parts = [(cell[depth] if depth < len(cell) else "").ljust(size)
                     for cell, size in zip(line, sizes)]
            out.append("| " + " | ".join(parts) + " |")
        out.append(heading_rule if index == 0 else rule)
    return "\n".join(out)


def literal(name):
    return f"``{name}``"


def block(name, text):
    """A part of the tables file that the datasheet includes by its markers."""
    return f".. begin [{name}]\n\n{text}\n\n.. end [{name}]\n"


def corner_table(config):
    header = ["corner", "process", "supply (V)", "temperature (C)", "resistors and capacitors"]
    rows = [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', 0):.2f}",
             f"{corner.get('temp', 0):g}", corner.get("res", "typical")]
            for corner in config.corner_table]
    return grid_table(header, rows, [10, 8, 10, 15, 24])


def run_table(runs):
    header = ["run", "command", "files read", "date", "verdict"]
    return grid_table(header, runs, [10, 40, 44, 10, 8])


def characteristics_table(results, corners):
    header = ["parameter", "row", "limit", "min", "typ", "max", "unit", "worst at", "source", "run",
              "result"]
    rows = []
    for result in results:
        figures = summary(result, corners)
        unit = result.row.unit
        rows.append([result.row.about, literal(result.row.name), limit_text(result.row),
                     number(figures["min"], unit), number(figures["typ"], unit),
                     number(figures["max"], unit), unit, figures["worst_where"], result.source,
                     result.run, result_text(result, corners)])
    return grid_table(header, rows, [40, 28, 16, 8, 8, 8, 5, 12, 18, 10, 22])


def at_corner(result, corner, corners):
    """A row's value at one corner: its plain value there, or the worst of
    its deck settings at that corner; None where it was not run."""
    values = {where: value for where, value in result.values.items()
              if where == corner or where.startswith(corner + " ")}
    if not values:
        return None
    return worst(values, result.row.minimum, result.row.maximum, corners)[1]


def corner_rows_table(results, corners, with_cell=False):
    header = (["cell"] if with_cell else []) + ["parameter", "row", "limit"] + list(corners) + ["unit", "run"]
    rows = []
    for result in results:
        unit = result.row.unit
        line = [result.row.about, literal(result.row.name), limit_text(result.row)]
        line += ["not run" if (value := at_corner(result, corner, corners)) is None else number(value, unit)
                 for corner in corners]
        line += [unit, result.run]
        rows.append(([result.row.cell or result.run] if with_cell else []) + line)
    widths = ([10] if with_cell else []) + [36, 22, 16] + [7] * len(corners) + [5, 10]
    return grid_table(header, rows, widths)


def mismatch_table(results, nominal, corners):
    header = ["parameter", "row", "limit", "samples", "worst", "worst sample", "mean", "sigma",
              "least", "greatest", "nominal at tt", "unit"]
    rows = []
    for result in results:
        unit = result.row.unit
        stats = spread(result.values.values())
        where, value = worst(result.values, result.row.minimum, result.row.maximum, corners)
        base = nominal.get(result.row.name)
        rows.append([result.row.about, literal(result.row.name), limit_text(result.row),
                     str(stats["count"]), number(value, unit), where, number(stats["mean"], unit),
                     number(stats["sigma"], unit), number(stats["least"], unit),
                     number(stats["greatest"], unit), number(base, unit), unit])
    return grid_table(header, rows, [30, 26, 12, 7, 7, 13, 7, 7, 7, 8, 8, 4])


def area_table(areas):
    header = ["block", "area (um^2)", "area (mm^2)", "run"]
    rows = [[name, f"{area:,.0f}", f"{area / 1e6:.4f}", name] for name, area in areas.items()]
    total = sum(areas.values())
    rows.append(["drawn blocks together", f"{total:,.0f}", f"{total / 1e6:.4f}", ", ".join(areas)])
    return grid_table(header, rows, [22, 12, 12, 40])


def agreement_table(model, row, corners):
    header = ["corner", "model NF (dB)", "transistor NF (dB)", "error (dB)", "limit", "result"]
    rows = []
    for corner in corners:
        record = model["agreement"][corner][0]
        inside = margin(abs(record["error_db"]), row.minimum, row.maximum)
        rows.append([corner, number(record["model_nf_db"], "dB"), number(record["transistor_nf_db"], "dB"),
                     number(record["error_db"], "dB"), limit_text(row),
                     "met" if inside is None or inside >= 0 else "missed"])
    return grid_table(header, rows, [10, 13, 18, 10, 14, 8])


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def corner_colours(corners):
    return {corner: f"C{index}" for index, corner in enumerate(corners)}


def shade_band(axis):
    axis.axvspan(*BAND_GHZ, color="0.9", zorder=0)


def limit_line(axis, limits, name):
    if limits.get(name) is not None:
        axis.axhline(limits[name], color="black", linestyle="--", linewidth=0.8)


def finish(figure, path, note):
    figure.text(0.5, 0.01, note, ha="center", va="bottom", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)

    # Matplotlib writes full RGBA, which takes a plot of five corners past
    # 100 kB, so the image is stored with a 64-colour palette instead.
    image = Image.open(buffer).convert("RGB")
    palette = image.quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    palette.save(path, format="png", optimize=True)


def column(records, name):
    return [record[name] for record in records]


def band_axis(axis, model, corners, colours, name, label, limits=None, points=True):
    """Model lines of one column over the band, with the transistor points."""
    shade_band(axis)
    for corner in corners:
        axis.plot(column(model["band"][corner], "frequency_ghz"), column(model["band"][corner], name),
                  color=colours[corner], label=f"{corner}, model" if points else corner)
        if points:
            records = model["transistor_band"][corner]
            axis.plot(column(records, "frequency_ghz"), column(records, name), "o", markersize=3,
                      color=colours[corner])
    if limits is not None:
        limit_line(axis, limits, name)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(label)
    axis.grid(True, alpha=0.3)


def plot_receive_band(model, corners, limits, path):
    colours = corner_colours(corners)
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE)
    band_axis(axes[0], model, corners, colours, "rx_nf_db", "receive NF (dB)", limits)
    band_axis(axes[1], model, corners, colours, "rx_gain_db", "receive gain (dB)", limits)
    axes[0].legend(fontsize=7)
    figure.suptitle("Receive NF and gain: model (lines), transistors, extracted layout (points)", fontsize=10)
    finish(figure, path, "Model from make model. Points: the front end's own .noise and .ac on the "
                         "extracted layout. Shaded: 2.40 to 2.4835 GHz. Dashed: limits.")


def plot_receive_s11(model, corners, limits, path):
    colours = corner_colours(corners)
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    band_axis(axis, model, corners, colours, "rx_s11_db", "receive S11 (dB)", limits)
    axis.legend(fontsize=7)
    figure.suptitle("Receive S11: model (lines), transistors, extracted layout (points)", fontsize=10)
    finish(figure, path, "Model from make model. Points: the front end's own .ac on the extracted "
                         "layout. Shaded: 2.40 to 2.4835 GHz. Dashed: limit.")


def plot_transmit_band(model, corners, limits, path):
    colours = corner_colours(corners)
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE)
    band_axis(axes[0], model, corners, colours, "tx_gain_db", "transmit gain (dB)", points=False)
    band_axis(axes[1], model, corners, colours, "tx_antenna_match_db", "transmit antenna match (dB)",
              points=False)
    axes[0].legend(fontsize=7)
    figure.suptitle("Transmit gain and antenna match: model", fontsize=10)
    finish(figure, path, "Model from make model, small signal. Shaded: 2.40 to 2.4835 GHz.")


def plot_transmit_power(model, corners, limits, path):
    colours = corner_colours(corners)
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE)
    for axis, name, label in ((axes[0], "pout_dbm", "output power at the antenna (dBm)"),
                              (axes[1], "pae_pct", "PAE at the antenna (%)")):
        for corner in corners:
            curve = model["compression"][corner]["model"]
            points = model["compression"][corner]["tx bench"]
            axis.plot(column(curve, "drive_dbm"), column(curve, name), color=colours[corner],
                      label=f"{corner}, model")
            axis.plot(column(points, "drive_dbm"), column(points, name), "o", markersize=4,
                      color=colours[corner])
        axis.set_xlabel("available drive at RFIN (dBm)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Transmit power and PAE: model (lines), transistors, extracted layout (points)",
                    fontsize=10)
    finish(figure, path, "Model: fitted amplifier with the network's loss, from make model. "
                         "Points: drive plateaus of the tx bench.")


def plot_coil_q(model, corners, limits, path):
    colours = corner_colours(corners)
    figure, axes = plt.subplots(2, 2, figsize=PLOT_SIZE, sharex=True)
    panels = (("rx_nf_db", "receive NF (dB)"), ("rx_gain_db", "receive gain (dB)"),
              ("tx_pae_pct", "transmit PAE (%)"), ("stress_v", "off-LNA stress (V)"))
    for axis, (name, label) in zip(axes.flat, panels):
        for corner in corners:
            records = model["coil_q"][corner]
            axis.plot(column(records, "q"), column(records, name), color=colours[corner], label=corner)
        axis.axvline(COIL_Q, color="grey", linestyle=":", linewidth=0.8)
        limit_line(axis, limits, name)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("coil Q")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Sensitivity to coil Q: model", fontsize=10)
    finish(figure, path, f"Model from make model. Dotted: the coil model's Q of {COIL_Q:g}. Dashed: limits.")


PLOTS = (
    ("datasheet_rx_band.png", plot_receive_band),
    ("datasheet_rx_s11.png", plot_receive_s11),
    ("datasheet_tx_band.png", plot_transmit_band),
    ("datasheet_tx_power.png", plot_transmit_power),
    ("datasheet_coil_q.png", plot_coil_q),
)


# ----------------------------------------------------------------------------
# Runs and dates
# ----------------------------------------------------------------------------
def file_date(paths):
    latest = max(Path(path).stat().st_mtime for path in paths)
    return datetime.datetime.fromtimestamp(latest, datetime.timezone.utc).date().isoformat()


def dates_text(dates):
    first, last = min(dates), max(dates)
    return first if first == last else f"{first} to {last}"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def build(config_folder, runs_folder, model_folder, tables_path, plots_folder):
    config_folder, runs_folder = Path(config_folder), Path(runs_folder)

    # sign-off runs
    configs, results, reports, dates = {}, {}, {}, {}
    for name in (TOP,) + BLOCKS:
        config = read_config(config_folder / f"{name}.toml")
        values_path = runs_folder / name / "spec" / "values.csv"
        report_path = runs_folder / name / "report.json"
        configs[name] = config
        results[name] = read_values(values_path, config)
        reports[name] = read_report(report_path)
        dates[name] = file_date([values_path, report_path])
    top = configs[TOP]
    corners = top.corners
    for name in BLOCKS:
        if configs[name].corners != corners:
            fail(configs[name].path, f"corners differ from {shown(top.path)}")

    # areas of the drawn blocks
    areas = {}
    for name in BLOCKS:
        key = f"{name}.area_um2"
        figure = reports[name]["figures"].get(key)
        if not isinstance(figure, (int, float)) or not math.isfinite(figure):
            fail(runs_folder / name / "report.json", f"no figure {key}")
        areas[name] = float(figure)

    # model outputs
    model = read_model(model_folder, corners)
    model_date = file_date(model["paths"])

    for name in SWITCHING + POWER + (AGREEMENT,):
        top.row(name)
    for name in DECODE:
        configs["palna_bias"].row(name)

    # tables
    runs = [[name, f"``signoff run {shown(configs[name].path)}`` (``make signoff``)",
             f"{shown(runs_folder / name / 'spec' / 'values.csv')}, report.json", dates[name],
             str(reports[name]["verdict"])] for name in (TOP,) + BLOCKS]
    runs.append(["model", "``make model``",
                 f"{shown(model_folder)}/: {', '.join(path.name for path in model['paths'])}", model_date, ""])

    top_results = results[TOP]
    nominal = {}
    for result in top_results.values():
        if result.mismatch:
            for other in top_results.values():
                if other.row.figure == result.row.figure and not other.mismatch and corners[0] in other.values:
                    nominal[result.row.name] = other.values[corners[0]]
                    break
    block_results = [result for name in BLOCKS for result in results[name].values()]

    first_line = (f".. Generated by `make datasheet` (palna/datasheet.py) from `make signoff` of "
                  f"{dates_text(dates.values())} (signoff run signoff/NAME.toml, NAME {', '.join((TOP,) + BLOCKS)}) "
                  f"and `make model` of {model_date}; regenerate it rather than edit it.")
    parts = [
        first_line + "\n",
        block("corners", corner_table(top)),
        block("runs", run_table(runs)),
        block("characteristics", characteristics_table(list(top_results.values()), corners)),
        block("blocks", corner_rows_table(block_results, corners, with_cell=True)),
        block("switching", corner_rows_table([top_results[name] for name in SWITCHING], corners)),
        block("decode", corner_rows_table([results["palna_bias"][name] for name in DECODE], corners)),
        block("power", corner_rows_table([top_results[name] for name in POWER], corners)),
        block("area", area_table(areas)),
        block("mismatch", mismatch_table([result for result in top_results.values() if result.mismatch],
                                         nominal, corners)),
        block("agreement", agreement_table(model, top.row(AGREEMENT), corners)),
    ]

    limits = {
        "rx_nf_db": top.row("rx_nf").maximum,
        "rx_gain_db": top.row("rx_gain").minimum,
        "rx_s11_db": top.row("rx_s11").maximum,
        "stress_v": configs["palna_net"].row("net_lna_stress").maximum,
    }

    # outputs, once every input has been read
    tables_path = Path(tables_path)
    tables_path.parent.mkdir(parents=True, exist_ok=True)
    tables_path.write_text("\n".join(parts))
    written = [tables_path]
    plots_folder = Path(plots_folder)
    plots_folder.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS:
        plot(model, corners, limits, plots_folder / name)
        written.append(plots_folder / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables and plots from the sign-off and model runs")
    parser.add_argument("--config", default=str(ROOT / "signoff"), help="folder of the sign-off configurations")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff"), help="folder of the sign-off runs")
    parser.add_argument("--model", default=str(ROOT / "build" / "model"), help="folder of the model's outputs")
    parser.add_argument("--tables", default=str(ROOT / "doc" / "datasheet_tables.rst"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    try:
        written = build(args.config, args.runs, args.model, args.tables, args.plots)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
