"""Tutsig measurement code: full scale, the incremental decimator, the tester's trim procedure, and
the post-processing of the transistor benches' sampled waveforms."""

from .decim import K, N, U_FS, W, Conversion, DecodeError, decode, fs_mv, fs_v

__all__ = ["K", "N", "U_FS", "W", "Conversion", "DecodeError", "decode", "fs_mv", "fs_v"]
