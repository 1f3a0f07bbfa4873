"""C1 reset switch at the corner."""

import dataclasses
import math
from pathlib import Path

from .corner import ConstantsError, copy_lines

RELEASE = 1.0e-6
STOP = 1.35e-6
FIT = (30e-9, 300e-9)  # after the release
STEP_V = 0.2
VECTORS = ["v(a_vg)", "v(a_v1)", "v(b_vg)", "v(b_v1)", "i(vbin)"]
# the run's own afe_core, C1, reset switch and its driver, R3 and wire loads
INSTANCES = ["xafe", "xc1", "xrst", "xmd1n", "xmd1p", "xmd2n", "xmd2p", "xr3*", "xw"]


def deck(header, subcircuits, top):
    """Deck of two copies at VIN = VCM and VCM + 0.2 V, each with its DACs parked and X at VCM."""
    lines = ["Tutsig C1 reset switch: on-resistance and charge injection", *header, *subcircuits, ""]
    for prefix, offset in (("a", ""), ("b", f"+{STEP_V}")):
        lines += [f"* Copy {prefix}: VIN at VCM{offset}", *copy_lines(top, INSTANCES, prefix)]
        lines += [
            f"V{prefix}dda {prefix}_vdda 0 {{vdd}}",
            f"V{prefix}cm {prefix}_vcm 0 {{vcm}}",
            f"V{prefix}in {prefix}_vins 0 {{vcm{offset}}}",
            f"R{prefix}in {prefix}_vins {prefix}_vin 20",
            f"V{prefix}refp {prefix}_vrefp 0 {{vrefp}}",
            f"V{prefix}refn {prefix}_vrefn 0 {{vrefn}}",
            f"V{prefix}x {prefix}_x 0 {{vcm}}",
            f"V{prefix}v2 {prefix}_v2 0 {{vcm}}",
            f"V{prefix}q {prefix}_q 0 0",
            f"V{prefix}d1n {prefix}_d1n 0 0",
            f"V{prefix}d1p {prefix}_d1p 0 {{vdd}}",
            f"V{prefix}d2n {prefix}_d2n 0 0",
            f"V{prefix}d2p {prefix}_d2p 0 {{vdd}}",
            f"V{prefix}tsel {prefix}_tsel 0 0",
            f"V{prefix}gsel0 {prefix}_gsel0 0 {{vdd}}",
            *(f"V{prefix}gsel{g} {prefix}_gsel{g} 0 0" for g in range(1, 8)),
            f"I{prefix}ib1 {prefix}_vdda {prefix}_ib1 {{ibias}}",
            f"V{prefix}rsti {prefix}_rsti 0 PWL(0 {{vdd}} {RELEASE * 1e9:.1f}n {{vdd}} {RELEASE * 1e9 + 0.3:.1f}n 0)",
            "",
        ]
    lines += [
        ".options reltol=1e-5",
        f".tran 0.1n {STOP * 1e9:.0f}n 0 1n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata reset_charge.txt " + " ".join(VECTORS),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ConstantsError(f"no record {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 100 or [word.lower() for word in rows[0]] != ["time", *VECTORS]:
        raise ConstantsError(f"{path} is short or its header is not time and {' '.join(VECTORS)}")
    try:
        columns = list(zip(*[[float(word) for word in row] for row in rows[1:]]))
    except ValueError:
        raise ConstantsError(f"{path}: a value is not a number") from None
    if any(len(row) != len(rows[0]) for row in rows[1:]) or not all(math.isfinite(v) for c in columns for v in c):
        raise ConstantsError(f"{path}: a row is short or a value is not finite")
    return dict(zip(["time", *VECTORS], columns))


def _at(time, values, t):
    for k in range(1, len(time)):
        if time[k] >= t:
            share = (t - time[k - 1]) / (time[k] - time[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise ConstantsError(f"the record ends before {t * 1e9:.1f} ns")


def _line_at_release(time, values):
    """Least-squares line of the samples in the fit window, evaluated at the release."""
    points = [(t - RELEASE, v) for t, v in zip(time, values) if FIT[0] <= t - RELEASE <= FIT[1]]
    if len(points) < 10:
        raise ConstantsError("too few samples after the release")
    mt = sum(t for t, _ in points) / len(points)
    mv = sum(v for _, v in points) / len(points)
    slope = sum((t - mt) * (v - mv) for t, v in points) / sum((t - mt) ** 2 for t, _ in points)
    return mv - slope * mt


# In reset the input current flows through the switch, so V1 starts a frame at VG - I_in R_RST1 and not
# at VG, and as RSTI falls the switch's channel charge splits between VG and V1. The model takes both.
@dataclasses.dataclass(frozen=True)
class ResetSwitch:
    resistance: float  # ohm
    charge: float  # C into VG's side of C1 (an input current's sign), at VIN = VCM
    charge_high: float  # the same at VIN = VCM + 0.2 V


def analyse(record, c1):
    columns = _read(record)
    time = columns["time"]
    before = RELEASE - 5e-9

    # R_RST1 = (V(VG) - V(V1)) / I_in in reset, the +0.2 V copy less the VCM copy
    current = -_at(time, columns["i(vbin)"], before)  # into the ladder from VIN
    drop = _at(time, columns["v(b_vg)"], before) - _at(time, columns["v(b_v1)"], before)
    drop -= _at(time, columns["v(a_vg)"], before) - _at(time, columns["v(a_v1)"], before)
    if not current > 0:
        raise ConstantsError(f"no input current in reset ({current:g} A)")

    # Q_RST1 = -C1 (V1(t0) - V1 before the release), V1's line over the fit window taken back to t0
    charges = []
    for prefix in ("a", "b"):
        v1 = columns[f"v({prefix}_v1)"]
        charges.append(-c1 * (_line_at_release(time, v1) - _at(time, v1, before)))
    return ResetSwitch(drop / current, *charges)
