# ----------------------------------------------------------------------------
# tx_mu.py : transmit mu against frequency at every corner
# ----------------------------------------------------------------------------
# Plots the transmit two-port (RFIN to ANT) of the stability bench: mu, the
# bound 1/|S22| that mu reaches when the two-port is unilateral, and
# |S12 S21|. The bench must have been run first, for example with
# `signoff sim signoff/palna.toml stability -j 2`, which leaves one folder of
# S-parameters a corner.
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from palna import benches, measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot transmit mu of the stability bench")
    parser.add_argument("--runs", default="build/signoff/palna.sim.stability/spec/stability",
                        help="folder holding one folder a corner")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    args = parser.parse_args(argv)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 5.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    found = 0
    for index, corner in enumerate(CORNERS):
        path = Path(args.runs) / corner / "stability.data"
        if not path.is_file():
            continue
        found += 1
        table = benches.stability_table(path)
        s = benches.stability_two_port(table, "tx")
        ghz = table["frequency"] / 1e9
        colour = f"C{index}"
        top.semilogx(ghz, measure.mu_factor(s), color=colour, label=f"mu, {corner}")
        top.semilogx(ghz, 1 / np.abs(s[:, 1, 1]), color=colour, linestyle=":", linewidth=1)
        bottom.loglog(ghz, np.abs(s[:, 0, 1] * s[:, 1, 0]), color=colour)
    if not found:
        print(f"tx_mu: no stability data under {args.runs}", file=sys.stderr)
        return 1

    top.axhline(1.0, color="black", linewidth=0.8)
    top.axhline(1.03, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylim(0.98, 1.3)
    top.set_ylabel("mu (solid), 1/|S22| (dotted)")
    top.legend(fontsize=7, ncol=2)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("|S12 S21|")
    bottom.set_xlabel("frequency (GHz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle("Transmit two-port, RFIN to ANT, drawn PA extracted")
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
