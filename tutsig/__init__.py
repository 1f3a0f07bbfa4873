"""Tutsig measurement code."""

from .decim import K, N, U_FS, W, Conversion, DecodeError, decode, fs_mv, fs_v

__all__ = ["K", "N", "U_FS", "W", "Conversion", "DecodeError", "decode", "fs_mv", "fs_v"]
