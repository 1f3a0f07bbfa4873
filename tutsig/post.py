"""Figures of the converting benches from their sampled waveforms."""

import dataclasses
import os
import statistics
import sys
from pathlib import Path

from . import corner
from . import frames as framing
from . import model, params, residue, trim
from .decim import DOUT_MAX, N, U_FS, DecodeError, fs_v
from .plans import CLOCKS, EARLY_LEAD, NORMAL, PLANS, TEST, first_frames


def _used(frames, count, bench):
    if len(frames) != count or len(frames) != len(PLANS[bench]):
        raise DecodeError(f"bench {bench} plans {len(PLANS[bench])} frames; the record has {len(frames)}")
    return frames


def _line(frame, corrected=None):
    mode = "test" if frame.test else "norm"
    line = f"frame {frame.index:2d} G={frame.g} {mode} in {frame.applied * 100:+8.3f} %FS ({(frame.vin - frame.vcm_src) * 1e3:+9.4f} mV)"
    fixed = "" if corrected is None else (f" corrected {corrected / U_FS * 100:+9.4f} %FS "
                                          f"(error {(corrected / U_FS - frame.applied) * 100:+.4f})")
    if len(frame.bits) < N:
        return f"{line} read at edge {len(frame.bits)} |{fixed}"
    conversion = frame.conversion()
    line += (f" code {conversion.dout:+5d} res {conversion.res_code:+6d}"
             f"{' OVR' if conversion.ovr else ''} error {frame.error_pct():+.4f} %FS")
    if corrected is not None:
        line += f" | raw {conversion.fraction_fs * 100:+9.4f}{fixed}"
    return line


def _inl_pct(points):
    """Largest distance from the least-squares line of reading against applied input, in % FS."""
    xs = [frame.applied for frame in points]
    ys = [frame.conversion().fraction_fs for frame in points]
    if len(points) < 3 or len(set(xs)) < 3:
        raise DecodeError("INL needs at least three different inputs")
    mx, my = statistics.fmean(xs), statistics.fmean(ys)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return max(abs(y - (my + slope * (x - mx))) for x, y in zip(xs, ys)) * 100


def ramp(frames, corrected=None):
    used = _used(frames, 10, "ramp")
    figures = {}
    for g in (0, 7):
        points = [frame for frame in used if frame.g == g and not frame.test]
        if len(points) != 5:
            raise DecodeError(f"ramp: {len(points)} frames at G={g}, not 5")
        figures[f"error_g{g}_pct"] = max(abs(frame.error_pct()) for frame in points)
        figures[f"inl_g{g}_pct"] = _inl_pct(points)
    return figures


def agreement(frames, corrected, folder, measured):
    """The model against the transistors on the ramp's own five G=0 frames (DR-9, DR-12, DR-14)."""
    plan = PLANS["ramp"][:5]
    used = frames[:5]
    if [(frame.g, frame.test) for frame in used] != [(g, test) for g, test, _ in plan]:
        raise DecodeError("ramp: the first five frames are not the plan's G=0 frames")

    # Take the model's parameters from block simulations of this run's netlist at its corner, convert
    # the same inputs from power-up, and correct both sides with the corner's constants.
    blocks = params.from_run(folder, measured)
    print("\n".join(blocks.lines()))
    modelled = model.frames(Path(folder, "model"), blocks.model_parameters(), plan)
    constants = measured.constants()
    corrected_gaps, raw_gaps = [], []
    for frame, estimate, other in zip(used, corrected, modelled):
        estimate_model = model.corrected(other, constants)
        corrected_gaps.append((estimate - estimate_model) / U_FS * 100)
        raw_gaps.append((frame.conversion().fraction_fs - other.conversion().fraction_fs) * 100)
        print(f"agree G=0 in {frame.applied * 100:+8.3f} %FS: transistors {estimate / U_FS * 100:+9.4f}, "
              f"model {estimate_model / U_FS * 100:+9.4f} %FS corrected (difference {corrected_gaps[-1]:+.4f}); "
              f"raw difference {raw_gaps[-1]:+.4f}")
    return {"agree_pct": max(map(abs, corrected_gaps)), "agree_raw_pct": max(map(abs, raw_gaps))}


def offset(frames, corrected=None):
    (frame,) = _used(frames, 1, "offset")
    if frame.g != 0 or frame.test:
        raise DecodeError("offset: the frame is not a normal conversion at G=0")
    if len(frame.bits) != CLOCKS["offset"]:
        raise DecodeError(f"offset: the frame has {len(frame.bits)} decisions, not the {CLOCKS['offset']} that the deck reads")
    if corrected is None or len(corrected) != 1:
        raise DecodeError("offset: the frame has no residue-corrected result")
    return {"offset_mv": (corrected[0] / U_FS * fs_v(0) - (frame.vin - frame.vcm_src)) * 1e3,
            "vcm_dev_uv": abs(frame.vcm - frame.vcm_src) * 1e6}


def _estimates(frames, corrected, bench):
    if corrected is None or len(corrected) != len(frames):
        raise DecodeError(f"{bench}: the figures need every frame's residue-corrected estimate")
    return dict(zip((frame.index for frame in frames), corrected))


def _first_frame_figures(frames, estimate, bench):
    """Each first frame after power-up or a change against the like frame after it, in LSB."""
    # Compare residue-corrected estimates, because one frame's residue alone can move a code by an LSB.
    pairs = first_frames(PLANS[bench])
    for first, second in pairs.values():
        if (frames[first].g, frames[first].test) != (frames[second].g, frames[second].test):
            raise DecodeError(f"{bench}: frames {first} and {second} are not alike")
    return {f"{kind}_lsb": abs(trim.lsb(estimate[frames[first].index]) - trim.lsb(estimate[frames[second].index]))
            for kind, (first, second) in pairs.items()}


def _trim_range(g, frames, corrected):
    """The tester's procedure, bow, first frames and VCM's deviation of a trim bench at G=g."""
    bench = f"trim_g{g}"
    used = _used(frames, len(PLANS[bench]), bench)
    estimate = _estimates(frames, corrected, bench)
    mine = [frame for frame in used if frame.g == g]

    def point(chosen, value=lambda frame: frame.conversion().res):
        return trim.Point(tuple(frame.applied for frame in chosen), tuple(value(frame) for frame in chosen))

    # Two test zeros (the tester takes the first), one or two normal zeros (the bow takes the last),
    # and two frames half an LSB apart at each of +75% and -75% FS
    zeros = [frame for frame in mine if frame.test]
    middles = [frame for frame in mine if not frame.test and abs(frame.applied) < 0.25]
    pluses = [frame for frame in mine if not frame.test and frame.applied > 0.5]
    minuses = [frame for frame in mine if not frame.test and frame.applied < -0.5]
    if (len(zeros), len(pluses), len(minuses)) != (2, 2, 2) or not middles:
        raise DecodeError(f"{bench}: G={g} does not hold two test zeros, a normal zero, 2 at +75% and 2 at -75%")
    words, error = trim.procedure(point(zeros[:1]), point(pluses), point(minuses))
    print(f"trim G={g}: offset word {words.offset_word} ({words.offset_lsb:+.3f} LSB), gain word {words.gain_word} "
          f"(x{words.gain:.5f}), third point {error:+.4f} %FS")

    # Bow from residue-corrected estimates, because one frame's residue is as large as the bow's limit
    fine = [point(chosen, lambda frame: estimate[frame.index]) for chosen in (middles[-1:], pluses, minuses)]
    raw_bow = trim.bow_pct(point(middles[-1:]), point(pluses), point(minuses))
    print(f"trim G={g}: bow {trim.bow_pct(*fine):+.4f} %FS corrected, {raw_bow:+.4f} %FS raw")

    figures = {"err_pct": error, "bow_pct": abs(trim.bow_pct(*fine))}
    figures.update(_first_frame_figures(used, estimate, bench))
    deviations = {mode: [frame.vcm - frame.vcm_src for frame in used if frame.test == mode] for mode in (NORMAL, TEST)}
    figures["vcm_dev_uv"] = abs(statistics.fmean(deviations[NORMAL])) * 1e6
    figures["vcm_dev_test_uv"] = abs(statistics.fmean(deviations[TEST])) * 1e6
    return figures


def trim_g0(frames, corrected=None):
    return _trim_range(0, frames, corrected)


def trim_g7(frames, corrected=None):
    return _trim_range(7, frames, corrected)


def first_frame_figures(frames, corrected=None):
    used = _used(frames, len(PLANS["first_frames"]), "first_frames")
    return _first_frame_figures(used, _estimates(frames, corrected, "first_frames"), "first_frames")


def power(frames, corrected=None):
    """The bad-input figures of the power bench (its deck measures the power over the first frame)."""
    first, over, after_over, under, after_under = _used(frames, 5, "power")
    if first.test or abs(first.applied - 0.375) > 1e-9:
        raise DecodeError("power: the first frame is not the normal +37.5% FS frame")
    if not (over.applied > 1.2 and under.applied < -1.2 and 0.3 < after_over.applied < 0.45 and 0.3 < after_under.applied < 0.45):
        raise DecodeError("power: the frames after the first are not +150%, +37.5%, -150%, +37.5% FS")
    estimate = _estimates(frames, corrected, "power")
    high, low = over.conversion(), under.conversion()
    clamped = high.ovr and high.dout == DOUT_MAX and low.ovr and low.dout == -DOUT_MAX
    normal = not after_over.conversion().ovr and not after_under.conversion().ovr
    return {
        "ovr_ok": int(clamped and normal),
        "next_err_pct": max(abs(after_over.error_pct()), abs(after_under.error_pct())),
        # The same input after frames that end in different last decisions (a review case), from the
        # corrected estimates: the raw codes of two equal inputs differ by their residues alone.
        "lastbit_pct": abs(estimate[after_over.index] - estimate[after_under.index]) / U_FS * 100,
        "lastbit_cases": len({over.bits[-1], under.bits[-1]}),
    }


BENCHES = {"ramp": ramp, "offset": offset, "trim_g0": trim_g0, "trim_g7": trim_g7, "first_frames": first_frame_figures, "power": power}
# Benches whose figures need the corrected values (the ramp's for the model's agreement). Their bows,
# first-frame and last-bit figures come from the corrected estimates, and every other figure is the
# decimator's raw result, as the product gives it. The other benches print raw values only, because
# each correction runs the corner's constants deck, about a CPU-minute. The offset bench, run 20 times
# a corner, reads its frame at edge 64 with the nominal constants instead (tutsig.plans.CLOCKS), which
# saves both the second half of the frame and the constants run's 50 s.
CORRECTED = {"trim_g0", "trim_g7", "first_frames", "power", "ramp"}
NOMINAL_CONSTANTS = {"offset"}


def main(argv):
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m tutsig.post {{{','.join(BENCHES)}}} [RECORD]", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise DecodeError("SIGNOFF_VDD is not set: the logic threshold is unknown")
        folder = os.environ.get("SIGNOFF_DIR", "")
        record = Path(argv[1]) if len(argv) > 1 else Path(folder or ".", "frames.txt")
        found = framing.split(framing.read(record), vdd, CLOCKS[argv[0]])
        # correct the frames from their end states in the deck's ends.txt
        corrected = None
        if argv[0] in NOMINAL_CONSTANTS:
            states = residue.read_ends(record.parent / "ends.txt", len(found))
            if CLOCKS[argv[0]] < N:
                states[-1] = dataclasses.replace(states[-1], lead=EARLY_LEAD)
            corrected = [residue.correct(frame.bits, state, residue.NOMINAL).corrected for frame, state in zip(found, states)]
        if argv[0] in CORRECTED:
            states = residue.read_ends(record.parent / "ends.txt", len(found))
            measured = corner.measure(record.parent)  # on the run's own netlist
            print("\n".join(measured.lines()))
            constants = measured.constants()
            corrected = [residue.correct(frame.bits, state, constants).corrected for frame, state in zip(found, states)]
        for k, frame in enumerate(found):
            print(_line(frame, None if corrected is None else corrected[k]))
        figures = BENCHES[argv[0]](found, corrected)
        if argv[0] == "ramp":
            figures.update(agreement(found, corrected, record.parent, measured))
    except (DecodeError, trim.TrimError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
