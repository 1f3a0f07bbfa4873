"""Model bench at one corner."""

import math
import os
import sys
from pathlib import Path

from . import model, params, spectrum, trim
from .decim import DecodeError, fs_mv
from .plans import TEST, _tester_points

CLOCKS = 32768  # tone record: bins of 305 Hz
TONE_BIN = 33  # 10.07 kHz, coherent
BAND_BINS = int(50e3 / (model.FS_HZ / CLOCKS))  # 50 kHz, OSR 100
LEVEL_DBFS = -3.0
SEED = 1
OTA1_SIGMA = 1.2e-3  # V: the offset budget's sigma(Vos), which the ota1_vos row holds


def trim_plan(g):
    """The tester's frames for one range: the test-mode zero, then +-75% FS over two steps each."""
    return [(g, TEST, 0.0)] + _tester_points(g)


def trim_range(frames_of_range):
    """(words, third-point error in % FS) of one range's five model frames, from their RES."""
    zero, plus_a, plus_b, minus_a, minus_b = frames_of_range

    def point(chosen):
        return trim.Point(tuple(frame.applied for frame in chosen), tuple(frame.conversion().res for frame in chosen))

    return trim.procedure(point([zero]), point([plus_a, plus_b]), point([minus_a, minus_b]))


def trims(folder, parameters, ranges):
    """{G: (words, third-point error)} of the tester's trim on the model."""
    plan = [frame for g in ranges for frame in trim_plan(g)]
    found = model.frames(folder, parameters, plan)
    results = {}
    for n, g in enumerate(ranges):
        results[g] = trim_range(found[5 * n:5 * n + 5])
    return results


def worst(values):
    """The value of largest magnitude (signed)."""
    return max(values, key=abs)


def run(folder, parameters):
    figures = {}
    # seed the noise, which is OTA1's .noise estimate and the resistors' 4kT/R
    noisy = dict(parameters, SEED=SEED)

    # Spectrum at G=0 and G=7, the loop running continuously
    sndr = {}
    for g in (0, 7):
        bits = model.tone(Path(folder, f"tone_g{g}"), noisy, g, LEVEL_DBFS, TONE_BIN, CLOCKS)
        sndr[g] = spectrum.sndr_db(bits, TONE_BIN, BAND_BINS)
        print(f"model: G={g} tone {TONE_BIN * model.FS_HZ / CLOCKS / 1e3:.2f} kHz at {LEVEL_DBFS} dBFS, "
              f"SNDR {sndr[g]:.2f} dB over {BAND_BINS} bins ({BAND_BINS * model.FS_HZ / CLOCKS / 1e3:.1f} kHz)")
    figures["sndr_db"] = sndr[0]
    figures["sndr_g7_db"] = sndr[7]
    # The same noise in volts at the input, G=7 against G=0
    figures["dr_gain_db"] = 20 * math.log10(fs_mv(0) / fs_mv(7)) - (sndr[0] - sndr[7])

    # The tester's trim on every range
    results = trims(Path(folder, "trim"), noisy, range(8))
    for g, (words, error) in results.items():
        print(f"model: trim G={g}: offset word {words.offset_word}, gain word {words.gain_word}, third point {error:+.4f} %FS")
    figures["trim_err_pct"] = worst([error for _, error in results.values()])

    # G=7 with OTA1's offset 3 sigma either way
    errors = []
    for sign in (+1, -1):
        shifted = dict(noisy, VOS1=parameters.get("VOS1", 0.0) + sign * 3 * OTA1_SIGMA)
        words, error = trims(Path(folder, f"offset_{'plus' if sign > 0 else 'minus'}"), shifted, [7])[7]
        print(f"model: G=7 with OTA1 offset {shifted['VOS1'] * 1e3:+.2f} mV: offset word {words.offset_word}, "
              f"third point {error:+.4f} %FS")
        errors.append(error)
    figures["g7_offset_err_pct"] = worst(errors)
    return figures


def main(argv):
    if argv:
        print("usage: python3 -m tutsig.model_bench (a signoff command bench: SIGNOFF_DIR and the rest set)", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise DecodeError("SIGNOFF_DIR is not set: not run by signoff")
        # measure the parameters on the netlist under test at the corner
        blocks = params.from_command()
        print("\n".join(blocks.lines()))
        figures = run(folder, blocks.model_parameters())
    except (DecodeError, trim.TrimError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
