# ----------------------------------------------------------------------------
# stability_mu.py : mu of both modes with and without the package
# ----------------------------------------------------------------------------
# Regenerate stability_mu.png from the project root with two runs of the
# stability bench at the worst corner, one in the package and one with every
# bond set to zero, then this script:
#
#   signoff sim signoff/palna.toml stability --corner ff_cold --samples 0 --out build/plots/package
#   signoff sim signoff/palna.toml stability --corner ff_cold --samples 0 --out build/plots/bare \
#       --at l_vdd_bond=0 --at l_vddpa_bond=0 --at l_vss_bond=0 --at l_vsspa_bond=0
#   .venv/bin/python doc/plots/stability_mu.py
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from palna import benches, measure  # noqa: E402

MODES = {"receive, ANT to RFOUT": "rx", "transmit, RFIN to ANT": "tx"}


def run_data(folder):
    """The stability.data of the one run under a signoff sim output folder."""
    found = sorted(Path(folder).glob("spec/stability/*/stability.data"))
    if len(found) != 1:
        raise FileNotFoundError(f"{folder}: expected one stability.data, found {len(found)}")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot mu of both modes with and without the package")
    parser.add_argument("--package", default="build/plots/package", help="signoff sim output in the package")
    parser.add_argument("--bare", default="build/plots/bare", help="signoff sim output with zero bonds")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    args = parser.parse_args(argv)

    runs = {}
    for label, folder, style in (("package", args.package, "-"), ("no package", args.bare, "--")):
        try:
            path = run_data(folder)
        except FileNotFoundError as error:
            print(f"stability_mu: {error}", file=sys.stderr)
            return 1
        runs[label] = (benches.stability_table(path), style, path.parent.name)

    figure, axes = plt.subplots(2, 1, figsize=(7.0, 5.6), sharex=True)
    for axis, (title, mode) in zip(axes, MODES.items()):
        for label, (table, style, run) in runs.items():
            ghz = table["frequency"] / 1e9
            mu = measure.mu_factor(benches.stability_two_port(table, mode))
            worst = int(np.argmin(mu))
            axis.semilogx(ghz, mu, style, color="C0" if label == "package" else "C1",
                          label=f"{label}: {mu[worst]:.3f} at {ghz[worst]:.2f} GHz")
        axis.axhline(1.0, color="black", linewidth=0.8)
        axis.set_ylim(0.95, 1.5)
        axis.set_ylabel("mu")
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(True, which="both", alpha=0.3)
    axes[-1].set_xlabel("frequency (GHz)")
    corner = runs["package"][2]
    figure.suptitle(f"Edwards-Sinsky mu at {corner}, extracted blocks")
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
