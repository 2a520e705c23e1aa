"""Datasheet plots from the records of signoff runs"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfmeas import sequence  # noqa: E402
from rfmeas.wrdata import load  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SIZE = (6.4, 3.6)


def read_waveform(record, out, cycle=1, bit=0):
    """Clock, word line, bitlines, sense enable and output of one port A read."""
    waves = load(record)
    time = waves["time"] * 1e9
    edge = sequence.edge_time(cycle) * 1e9
    shown = (time >= edge - 0.5) & (time <= edge + 4.5)
    traces = [
        ("clk", "CLK"),
        (f"xslice.wla{sequence.ACCESS_ROW}_far", "word line, far end"),
        (f"xslice.bla{bit}", "bitline"),
        (f"xslice.bla_n{bit}", "bitline, complement"),
        ("xslice.sae_a", "sense enable"),
        (f"a_dout{bit}", "A_DOUT"),
    ]
    figure, axes = plt.subplots(figsize=SIZE)
    for name, text in traces:
        axes.plot(time[shown] - edge, waves[name][shown], label=text, linewidth=1.2)
    axes.set_xlabel("time after the rising clock edge (ns)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=7, loc="center right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plots: wrote {out}")


def split_and_offset(values, out):
    """Smallest bitline split against six offset sigmas at each corner."""
    rows = {row["row"]: float(row["value"]) for row in csv.DictReader(open(values))}
    missing = [f"{kind}_{corner}" for corner in CORNERS for kind in ("split", "sa_sigma")
               if f"{kind}_{corner}" not in rows]
    if missing:
        sys.exit(f"plots: {values} lacks {', '.join(missing)}")
    split = [rows[f"split_{corner}"] for corner in CORNERS]
    six_sigma = [6 * rows[f"sa_sigma_{corner}"] for corner in CORNERS]
    place = range(len(CORNERS))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar([x - 0.2 for x in place], split, width=0.4, label="smallest split at sense enable")
    axes.bar([x + 0.2 for x in place], six_sigma, width=0.4, label="six offset sigmas (30 seeds)")
    axes.set_xticks(list(place), CORNERS)
    axes.set_ylabel("mV")
    axes.legend(fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plots: wrote {out}")


def butterfly(curves, out):
    """Read butterfly of one cell with both ports open."""
    waves = load(curves)
    figure, axes = plt.subplots(figsize=(4.2, 4.2))
    axes.plot(waves["time"], waves["q"], label="q against q_n")
    axes.plot(waves["q_n"], waves["time"], label="q_n against q")
    axes.set_xlabel("q_n (V)")
    axes.set_ylabel("q (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--access", type=Path, help="access.dat of an access run")
    parser.add_argument("--values", type=Path, help="values.csv of a signoff run of signoff/regfile.toml")
    parser.add_argument("--snm", type=Path, help="snm_curves.txt of a nominal snm run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    if not (arguments.access or arguments.values or arguments.snm):
        parser.error("give at least one record")
    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.access:
        read_waveform(arguments.access, arguments.out / "read_waveform.png")
    if arguments.values:
        split_and_offset(arguments.values, arguments.out / "split_offset.png")
    if arguments.snm:
        butterfly(arguments.snm, arguments.out / "snm_butterfly.png")


if __name__ == "__main__":
    main()
