"""Datasheet plots from a whole signoff run.

    python3 -m tutsig.plots [build/signoff/tutsig]      (`make plots`)
"""

import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from . import model, model_bench, report, spectrum  # noqa: E402
from .decim import U_FS, fs_mv  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc"
FRAME = re.compile(r"^frame\s+(\d+) G=(\d) norm in\s+([-+\d.]+) %FS .* error ([-+\d.]+) %FS")
LEVELS = [-80, -60, -40, -30, -20, -10, -6, -3, -1]
CORNERS = ["tt", "ss", "ff"]


def run_name(folder):
    stamp, commit = report.run_stamp(folder)
    return f"signoff run of {stamp}, commit {commit}"


def ramp_points(folder, corner):
    """{G: [(input, error)]} in % FS from the ramp bench's post log at a corner."""
    log = folder / "spec" / "ramp" / corner / "post.log"
    points = {0: [], 7: []}
    for line in log.read_text().splitlines():
        match = FRAME.match(line)
        if match:
            points[int(match[2])].append((float(match[3]), float(match[4])))
    if any(len(p) != 5 for p in points.values()):
        raise SystemExit(f"Error: {log} does not hold five frames at G=0 and at G=7")
    return points


def inl(points):
    x = numpy.array([p[0] for p in points])
    y = x + numpy.array([p[1] for p in points])
    slope, offset = numpy.polyfit(x, y, 1)
    return y - (slope * x + offset)


def plot_transfer(folder, name):
    """Transfer error and INL of the transistors with the extracted core, at every corner."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        points = ramp_points(folder, corner)
        for g, style in ((0, "-o"), (7, "--s")):
            x = [p[0] for p in points[g]]
            axes[0].plot(x, [p[1] for p in points[g]], style, label=f"G={g} {corner}", markersize=4)
            axes[1].plot(x, inl(points[g]), style, label=f"G={g} {corner}", markersize=4)
    axes[0].set_title("Untrimmed error")
    axes[1].set_title("INL (best-fit line)")
    for axis in axes:
        axis.set_xlabel("Input (% FS)")
        axis.set_ylabel("% FS")
        axis.grid(True, alpha=0.3)
    axes[1].legend(fontsize=6, ncol=2)
    figure.suptitle(f"Transfer error, transistors with the extracted core ({name})", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "transfer.png", dpi=110)


def plot_power(folder, name):
    """Analog power by block at tt, from spec/values.csv."""
    values = {}
    with open(folder / "spec" / "values.csv") as file:
        for row in csv.DictReader(file):
            if row["where"] == "tt":
                values[row["row"]] = float(row["value"])
    blocks = {"OTA1": "ota1_power", "amp2": "amp2_power", "quantizer": "quant_power", "bias": "bias_power"}
    try:
        shares = {block: values[row] for block, row in blocks.items()}
        total = values["power"]
    except KeyError as missing:
        raise SystemExit(f"Error: values.csv lacks the typical value of {missing.args[0]}") from None
    # The block benches each hold one block at its own operating point, so their sum is not the
    # converter's. The power bench gives the whole converter while converting.
    shares["whole converter"] = total
    figure, axis = plt.subplots(figsize=(5.5, 2.8))
    colours = ["tab:blue"] * (len(shares) - 1) + ["tab:green"]
    axis.barh(list(shares), list(shares.values()), color=colours)
    for k, value in enumerate(shares.values()):
        axis.text(value + 2, k, f"{value:.0f}", va="center", fontsize=7)
    axis.set_xlabel("uW at tt")
    axis.set_title(f"Analog power at tt: each block in its own bench, and the converter\n({name})", fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "power.png", dpi=110)


def model_parameters(folder):
    """The parameters that the run's model bench measured at tt."""
    path = folder / "spec" / "model" / "tt" / "tone_g0" / "model_parameters.svh"
    match = re.search(r"`define TUTSIG_MODEL_PARAMETERS (.*)", path.read_text()) if path.is_file() else None
    if not match:
        raise SystemExit(f"Error: no model parameters in {path}")
    return match[1]


def plot_model(folder, name):
    """Spectrum, SNDR against level and dynamic range by range, from the model rerun at tt."""
    parameters = model_parameters(folder)
    scratch = ROOT / "build" / "plots"

    def tone(g, level):
        bits = model.tone(scratch / f"g{g}_{level}", parameters, g, level, model_bench.TONE_BIN, model_bench.CLOCKS)
        print(f"plots: model tone G={g} at {level} dBFS done", flush=True)
        return bits

    # run the tones
    jobs = [(0, level) for level in LEVELS] + [(g, -3) for g in range(1, 8)]
    with ThreadPoolExecutor(max_workers=4) as pool:
        records = dict(zip(jobs, pool.map(lambda job: tone(*job), jobs)))

    # Spectrum at -3 dBFS, G=0
    bits = records[(0, -3)]
    power = spectrum.power_spectrum(bits)
    frequency = numpy.arange(len(power)) * model.FS_HZ / len(bits)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogx(frequency[1:], 10 * numpy.log10(power[1:] / (U_FS ** 2 / 2) + 1e-30), linewidth=0.6)
    axis.axvline(50e3, color="grey", linestyle=":")
    sndr = spectrum.sndr_db(bits, model_bench.TONE_BIN, model_bench.BAND_BINS)
    axis.set_title(f"Model output spectrum, G=0, -3 dBFS, tt, SNDR {sndr:.1f} dB in 50 kHz\n({name})", fontsize=8)
    axis.set_xlabel("Hz")
    axis.set_ylabel("dB of a full-scale sine")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "spectrum.png", dpi=110)

    # SNDR against level at G=0, SNDR and dynamic range of every range
    sndr_level = [spectrum.sndr_db(records[(0, level)], model_bench.TONE_BIN, model_bench.BAND_BINS) for level in LEVELS]
    sndr_range = [spectrum.sndr_db(records[(g, -3)], model_bench.TONE_BIN, model_bench.BAND_BINS) for g in range(8)]
    noise_uv = [fs_mv(g) * 1e3 * 10 ** (-3 / 20) / math.sqrt(2) / 10 ** (s / 20) for g, s in enumerate(sndr_range)]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    axes[0].plot(LEVELS, sndr_level, "-o", markersize=4)
    axes[0].set_xlabel("Input (dBFS)")
    axes[0].set_ylabel("SNDR (dB)")
    axes[0].set_title("SNDR against level, G=0", fontsize=8)
    axes[1].bar(range(8), noise_uv, color="tab:orange")
    axes[1].set_xlabel("Range G")
    axes[1].set_ylabel("Noise + distortion (uV rms, input)")
    for g, value in enumerate(noise_uv):
        axes[1].text(g, value, f"{20 * math.log10(fs_mv(g) * 1e3 / math.sqrt(2) / value):.0f} dB", ha="center", fontsize=6)
    axes[1].set_title("Noise in 50 kHz and dynamic range by range", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Model at tt, noise from .noise and 4kT/R ({name})", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "model_sndr.png", dpi=110)
    print(f"plots: SNDR by level {[round(s, 1) for s in sndr_level]}; by range {[round(s, 1) for s in sndr_range]}")


def main(argv):
    folder = Path(argv[0] if argv else ROOT / "build" / "signoff" / "tutsig")
    if not (folder / "report.json").is_file():
        print(f"Error: {folder} holds no report.json of a whole run", file=sys.stderr)
        return 1
    name = run_name(folder)
    plot_transfer(folder, name)
    plot_power(folder, name)
    plot_model(folder, name)
    print("plots: wrote doc/transfer.png, doc/power.png, doc/spectrum.png, doc/model_sndr.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
