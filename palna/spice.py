# ----------------------------------------------------------------------------
# spice.py : ngspice runs of block benches at a corner
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


CORNERS = {
    "tt":      Corner("tt",      "tt", 1.80,  27),
    "ss_hot":  Corner("ss_hot",  "ss", 1.62,  85, "high", "high"),
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40, "high", "high"),
    "ff_hot":  Corner("ff_hot",  "ff", 1.98,  85, "low",  "low"),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -40, "low",  "low"),
}


def cores():
    """Cores this process may run on, which taskset or a CI runner can limit."""
    return len(os.sched_getaffinity(0)) or 1


def combined_library():
    try:
        return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    except KeyError:
        raise SimulationError("PDK_ROOT is not set") from None


def header(corner):
    """Model cards for a corner, as the kit's combined library lays them out."""
    combined = combined_library()
    rescap = {"nom": "typical"}
    res = rescap.get(corner.res, corner.res)
    cap = rescap.get(corner.cap, corner.cap)
    cont = combined / "continuous"
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{corner.process}.spice",
        f".include {cont}/parameters_res_{corner.res}.spice",
        f".include {cont}/parameters_cap_{corner.cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{corner.process}.spice",
        f".include {combined}/corners/{corner.process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".option seed=1",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    return "\n".join(lines) + "\n"


def extracted_cells(config=ROOT / "signoff" / "palna.toml"):
    """The drawn blocks and the extracted netlists that sign-off simulates for them.

    The extracted key may stand in [library] or in a [[cell]], may name
    entries of [vars] as $name, and holds {cell} for the cell's name.
    """
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{config}: {error}") from None
    library = settings.get("library", {})
    variables = settings.get("vars", {})
    entries = {name: dict(library) for name in library.get("cells", [])}
    for entry in settings.get("cell", []):
        entries.setdefault(entry["name"], dict(library)).update(entry)
    drawn = {}
    for name, entry in entries.items():
        pattern = entry.get("extracted")
        if not pattern:
            continue
        for key, value in variables.items():
            pattern = pattern.replace(f"${key}", str(value))
        path = ROOT / pattern.replace("{cell}", name)
        if not path.is_file():
            raise SimulationError(f"{path.relative_to(ROOT)} is missing; run make extract")
        drawn[name] = path
    return drawn


def cell_files():
    """Models and cells, with each drawn block's extraction in place of its schematic."""
    drawn = extracted_cells()
    cells = [drawn.get(path.stem, path) for path in sorted((ROOT / "cells").glob("*.spice"))]
    return sorted((ROOT / "models").glob("*.spice")) + cells


def signoff_inputs():
    """Model cards and cells that signoff hands a command bench at its corner.

    signoff's netlist holds the library cells only, so the project's other
    cells (palna_frontend) are added from cells/.
    """
    try:
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set, so this must run as a signoff command bench") from None
    except OSError as error:
        raise SimulationError(f"signoff's input: {error}") from None
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.M | re.I)}
    if not defined:
        raise SimulationError("signoff's netlist defines no subcircuit")
    own = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")) if path.stem.lower() not in defined]
    return header_text, netlist + "\n" + "\n".join(own)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_deck(deck, corner, folder, netlist_text=None, params=None, timeout=1800, header_text=None):
    """Run one deck at one corner in its own folder and return its figures.

    The deck is written as signoff expects it: a title line, no models and no
    cell netlists. netlist_text replaces the project's cells where given, and
    header_text the corner's model cards (signoff's own header).
    """
    deck = Path(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = deck.read_text().splitlines()
    if not body:
        raise SimulationError(f"{deck}: empty deck")
    title, rest = body[0], body[1:]
    if netlist_text is None:
        netlist_text = "".join(path.read_text() + "\n" for path in cell_files())
    (folder / "cells.spice").write_text(netlist_text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # The deck's own copies of the cells are dropped, as sign-off does, so
    # that a drawn block is simulated from its extraction. Other includes
    # are made project-relative, since ngspice runs in the run folder.
    rest = [line for line in rest if not re.match(r"^\.include\s+cells/", line, re.I)]
    rest = [re.sub(r"^(\.include\s+)(\S+)", lambda match: match.group(1) + str(ROOT / match.group(2))
                   if (ROOT / match.group(2)).is_file() else match.group(0), line, flags=re.I)
            for line in rest]

    # overrides go after the deck's own .param lines, since the last one wins
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    ends = [index for index, line in enumerate(rest) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(rest)
    rest = rest[:at] + extra + rest[at:]
    text = f"{title}\n{header_text or header(corner)}\n.include cells.spice\n" + "\n".join(rest) + "\n"
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice timed out after {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error|fatal|simulation\(s\) aborted", log, re.M | re.I):
        raise SimulationError(f"{deck}: ngspice failed at {corner.name}, see {folder / 'run.log'}")
    return figures(log)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="run a block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run", default=None, help="run folder")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    folder = args.run or ROOT / "build" / "runs" / f"{Path(args.deck).stem}.{args.corner}"
    for name, value in run_deck(args.deck, CORNERS[args.corner], folder, params=params).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
