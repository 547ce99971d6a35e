"""Datasheet plots from the runs of a sign-off folder."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import threshold  # noqa: E402
from .channel import cycles  # noqa: E402
from .report import applied_threshold, trip_table  # noqa: E402
from .waves import WaveError, read_wrdata  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$", re.MULTILINE)


def run(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise WaveError(f"no {bench} run at {corner} in {root}")
    return folder


def channel_plot(root, path):
    waves = read_wrdata(run(root, "channel", "tt") / "record.txt")
    cycle_list = cycles(waves)
    time = waves["time"] * 1e9
    supply = float(np.max(waves["vdd"]))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), height_ratios=[2, 1])
    top.plot(time, waves["vmon"], label="VMON")
    top.step(time, applied_threshold(waves, cycle_list), where="post", label="threshold")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time, waves["dec"] / supply, label="DEC")
    bottom.plot(time, waves["flag"] / supply + 1.2, label="FLAG")
    bottom.set_yticks([0.5, 1.7], ["DEC", "FLAG"])
    bottom.set_xlabel("time (ns)")
    figure.suptitle("Whole channel at typical, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def trips_plot(root, path):
    table = trip_table(read_wrdata(run(root, "trips", "tt") / "record.txt"))
    codes = [row["code"] for row in table]

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(codes, [row["error_mv"] for row in table], "o-")
    axis.axhline(6, color="grey", linestyle="--")
    axis.axhline(-6, color="grey", linestyle="--")
    axis.set_xlabel("CODE")
    axis.set_ylabel("trip error at the rail (mV)")
    axis.set_title(f"Trip points at typical, schematic ({threshold(0):.2f} V to {threshold(15):.2f} V)",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def offset_plot(root, path):
    folder = Path(root) / "spec" / "offset"
    values = []
    for sample in sorted(folder.glob("tt_sample_*")):
        figures = dict(FIGURE.findall((sample / "command.log").read_text()))
        if "offset_mv" not in figures:
            raise WaveError(f"{sample.name} printed no offset_mv")
        values.append(float(figures["offset_mv"]))
    if len(values) < 10:
        raise WaveError(f"only {len(values)} offset samples at typical in {folder}")

    figure, axis = plt.subplots(figsize=(6, 3))
    axis.hist(values, bins=12)
    axis.set_xlabel("trip-point error after auto-zero at the rail (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset at typical, {len(values)} mismatch samples, schematic: "
                   f"mean {np.mean(values):.2f} mV, sigma {np.std(values, ddof=1):.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m prodaz.plots build/signoff/NAME doc", file=sys.stderr)
        return 2
    root, out = Path(argv[0]), Path(argv[1])
    try:
        for name, plot in (("channel_tt", channel_plot), ("trips_tt", trips_plot), ("offset_tt", offset_plot)):
            print(f"plotting {name}", flush=True)
            plot(root, out / f"{name}.png")
    except (OSError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
