"""Full-scale table and decode constants (python3 -m tutsig)."""

from .decim import K, N, U_FS, W, fs_mv

print(f"N = {N} decisions, K = {K}, w = {W} ({float(W)}), full scale u = {U_FS} of the DAC level")
for g in range(8):
    print(f"G={g}: FS = {fs_mv(g):.1f} mV, LSB = {fs_mv(g) / 2047 * 1000:.2f} uV")
