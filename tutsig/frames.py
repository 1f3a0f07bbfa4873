"""Frames from a converting bench's sampled waveforms."""

import dataclasses
import math
from pathlib import Path

from .decim import N, Conversion, DecodeError, decode, fs_v

# Decks sample these 49.5 ns after each clock edge, when that edge's decision Q has settled. The range
# comes from the one-hot GSEL lines, and the input from the sources behind the input and VCM impedances.
DIGITAL = ["q", "rsti", "tsel"] + [f"gsel{k}" for k in range(8)]
ANALOG = ["vin_src", "vcm_src", "vcm"]


@dataclasses.dataclass(frozen=True)
class Frame:
    index: int
    start_s: float
    bits: tuple
    g: int
    test: bool
    vin: float  # the input source's voltage over the frame (mean), V
    vcm_src: float  # the VCM source's voltage, V
    vcm: float  # the VCM node's mean over the frame, V

    @property
    def applied(self):
        """The applied input as a fraction of full scale, referred to VCM. In test mode it is zero."""
        return 0.0 if self.test else (self.vin - self.vcm_src) / fs_v(self.g)

    def conversion(self) -> Conversion:
        try:
            return decode(self.bits)
        except DecodeError as error:
            raise DecodeError(f"frame {self.index} at {self.start_s * 1e6:.2f} us: {error}") from None

    def error_pct(self):
        """Untrimmed error of this frame, in % of its range's full scale."""
        return (self.conversion().fraction_fs - self.applied) * 100


def read(path):
    """{name: [values]} of a wrdata file with one time scale and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise DecodeError(f"no sampled waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DecodeError(f"{path} has no samples")
    names = [_name(word) for word in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise DecodeError(f"{path}: the header is not 'time' and distinct vector names: {lines[0]}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise DecodeError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DecodeError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise DecodeError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    missing = [name for name in ["time", *DIGITAL, *ANALOG] if name not in columns]
    if missing:
        raise DecodeError(f"{path} lacks the vectors {', '.join(missing)}")
    return columns


def _name(word):
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def split(columns, vdd, clocks=N):
    """The record's frames in order, the last read to edge `clocks` when that is under N.

    A frame read early has only a residue-corrected result (tutsig.residue). A frame that is cut short
    otherwise or has no single range raises DecodeError."""
    if isinstance(clocks, bool) or not isinstance(clocks, int) or not 0 < clocks <= N:
        raise DecodeError(f"a frame is read to an edge 1..{N}, not {clocks!r}")
    half = vdd / 2
    level = {name: [value > half for value in columns[name]] for name in DIGITAL}
    for name in DIGITAL:
        if any(abs(value - half) < 0.1 * vdd for value in columns[name][1:]):
            raise DecodeError(f"{name} sits between the logic levels at a sample: the record is garbled")
    rsti, frames, k, count = level["rsti"], [], 0, len(columns["time"])
    while k < count and not rsti[k]:  # before the first reset state the outputs are not yet defined
        k += 1
    # each frame is a run of samples with RSTI low, decisions y_0 (the preset) to y_127
    while k < count:
        while k < count and rsti[k]:
            k += 1
        start = k
        while k < count and not rsti[k]:
            k += 1
        if start == count:
            break
        if k == count and not (clocks < N and k - start == clocks):
            raise DecodeError(f"the record ends inside a frame, {k - start} decisions after its start")
        if k < count and k - start != N:
            raise DecodeError(f"a frame at {columns['time'][start] * 1e6:.2f} us has {k - start} decisions, not {N}")
        selected = {g for g in range(8) for j in range(start, k) if level[f"gsel{g}"][j]}
        whole = all(sum(level[f"gsel{g}"][j] for g in range(8)) == 1 for j in range(start, k))
        tests = {level["tsel"][j] for j in range(start, k)}
        if len(selected) != 1 or not whole or len(tests) != 1:
            raise DecodeError(f"the frame at {columns['time'][start] * 1e6:.2f} us has no single gain range and mode")
        mean = {name: sum(columns[name][start:k]) / (k - start) for name in ANALOG}
        frames.append(Frame(len(frames), columns["time"][start], tuple(int(b) for b in level["q"][start:k]), selected.pop(),
                            tests.pop(), mean["vin_src"], mean["vcm_src"], mean["vcm"]))
    if not frames:
        raise DecodeError("the record holds no whole frame")
    return frames
