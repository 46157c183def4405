# ----------------------------------------------------------------------------
# crossings.py : block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
# The five sign-off corners move process, supply, temperature and the
# passives together. The crossings pair them the other way round, and each
# block's shortest bench runs there once, outside CI, on the same netlists
# that sign-off simulates (drawn blocks from their extraction).
import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from palna import spice

CROSSINGS = {
    "ss_hot_rc_low":   spice.Corner("ss_hot_rc_low",   "ss", 1.62,  85, "low",  "low"),
    "ff_hot_1v62":     spice.Corner("ff_hot_1v62",     "ff", 1.62,  85, "low",  "low"),
    "ff_cold_rc_high": spice.Corner("ff_cold_rc_high", "ff", 1.98, -40, "high", "high"),
}

# block configuration and its bench
BLOCKS = (
    ("palna_lna", "lna"),
    ("palna_pa", "pa"),
    ("palna_bias", "bias"),
    ("palna_net", "network"),
)


def locked_rows(block):
    """(figure, min, max) of each row of a block's locked limits."""
    path = spice.ROOT / "signoff" / f"{block}.limits.toml"
    rows = tomllib.loads(path.read_text()).get("spec", [])
    return [(row["figure"], row.get("min"), row.get("max")) for row in rows]


def deck_of(block, bench):
    config = tomllib.loads((spice.ROOT / "signoff" / f"{block}.toml").read_text())
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            return spice.ROOT / entry["deck"]
    raise spice.SimulationError(f"signoff/{block}.toml has no bench {bench}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossings")
    parser.add_argument("--run", default="build/crossings", help="run folder")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    run = Path(args.run)
    jobs = [(block, bench, corner) for block, bench in BLOCKS for corner in CROSSINGS.values()]
    with ThreadPoolExecutor(args.workers) as pool:
        futures = {job: pool.submit(spice.run_deck, deck_of(job[0], job[1]), job[2],
                                    run / f"{job[1]}.{job[2].name}") for job in jobs}
    failed = False
    print(f"{'bench':<8} {'crossing':<16} {'figure':<24} {'value':>10} {'limit':>12}")
    for (block, bench, corner), future in futures.items():
        try:
            figures = future.result()
        except spice.SimulationError as error:
            print(f"{bench:<8} {corner.name:<16} failed: {error}")
            failed = True
            continue
        for figure, low, high in locked_rows(block):
            name = figure.split(".", 1)[1]
            if name not in figures:
                print(f"{bench:<8} {corner.name:<16} {figure:<24} {'missing':>10}")
                failed = True
                continue
            limit = f">= {low:g}" if low is not None else f"<= {high:g}"
            print(f"{bench:<8} {corner.name:<16} {figure:<24} {figures[name]:>10.4g} {limit:>12}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
