"""Decimator and trim RTL tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tutsig import decode
from tutsig.trim import GAIN_LIMIT, OFFSET_LIMIT, trimmed_dout

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("idealloop*.txt"))
SOURCES = [ROOT / "rtl" / name for name in ("tutsig_ctrl.sv", "tutsig_decim.sv", "tutsig_trim.sv", "tutsig_top.sv")]
N = 128

# The bench drives tutsig_top's q with each frame's decisions (y_k a few ns after edge k, the preset
# being y_0), writes the frame's range words early in the frame and sets the next frame's G in its
# middle, and logs RES, DOUT and OVR at every VALID.
BENCH = r"""
`timescale 1ns / 1ps

module tb_decim_streams;
  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, q = 1'b0, cfg_we = 1'b0;
  logic [2:0] g = 3'd0;
  logic [3:0] cfg_addr = 4'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic rsti, az, clr, park, tsel, valid, ovr, bs;
  logic [7:0] gsel;
  logic [11:0] dout;
  logic [15:0] res;

  tutsig_top dut (.*);

  always #50 clk = ~clk;

  int frames_in, results_out, results = 0;
  int range_of[$], offset_of[$], gain_of[$];
  logic [0:127] bits_of[$];

  always @(negedge clk)
    if (valid === 1'b1) begin
      $fdisplay(results_out, "%0d %0d %0d %0d", results, $signed(res), $signed(dout), ovr);
      results++;
    end

  initial begin
    int range, offset, gain;
    logic [0:127] bits;
    frames_in = $fopen("frames.txt", "r");
    results_out = $fopen("results.txt", "w");
    if (frames_in == 0 || results_out == 0) $fatal(1, "can't open frames.txt or results.txt");
    while ($fscanf(frames_in, "%d %d %d %b\n", range, offset, gain, bits) == 4) begin
      range_of.push_back(range);
      offset_of.push_back(offset);
      gain_of.push_back(gain);
      bits_of.push_back(bits);
    end
    $display("bench: %0d frames", range_of.size());
    if (range_of.size() == 0) $fatal(1, "no frames read");

    g = 3'(range_of[0]);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    for (int i = 0; i < range_of.size(); i++) begin
      do begin
        @(posedge clk);
        #1;
      end while (rsti !== 1'b0);
      bits = bits_of[i];
      for (int k = 0; k < 128; k++) begin
        #3 q = bits[k];
        if (k == 8) begin
          cfg_we = 1'b1;
          cfg_addr = 4'(2 * range_of[i]);
          cfg_wdata = 16'(offset_of[i]);
        end else if (k == 9) begin
          cfg_addr = 4'(2 * range_of[i] + 1);
          cfg_wdata = 16'(gain_of[i]);
        end else if (k == 10) cfg_we = 1'b0;
        if (k == 64 && i + 1 < range_of.size()) g = 3'(range_of[i + 1]);
        @(posedge clk);
        #1;
      end
      q = 1'b0;
    end
    repeat (40) @(negedge clk);
    $fclose(results_out);
    $finish;
  end

  initial begin
    #100ms;
    $fatal(1, "time-out");
  end
endmodule
"""


def streams():
    """The 128-decision bitstreams of every ideal-loop case file, and how many each file gave."""
    rows, counts = [], {}
    for path in CASES:
        for line in path.read_text().splitlines():
            if line and not line.startswith("#"):
                bits = line.split()[-1]
                if len(bits) == N:
                    rows.append(bits)
                    counts[path.name] = counts.get(path.name, 0) + 1
    return rows, counts


def saturate(value, limit):
    return max(-limit, min(limit, value))


def clamp_edge(code, offset):
    """The gain words either side of the clamp for a code and offset word (None when out of reach)."""
    previous = None
    for gain in range(-GAIN_LIMIT, GAIN_LIMIT + 1):
        if trimmed_dout(code, offset, gain)[1]:
            return None if previous is None else (previous, gain)
        previous = gain
    return None


def frames():
    """(range, offset written, gain written, expected (RES, DOUT, OVR), bits) of every frame: each stream
    untrimmed, then with trim words (some beyond +-20%, so saturated), then at the clamp's edges."""
    bits_list, _ = streams()
    plan = []
    for i, bits in enumerate(bits_list):
        result = decode([int(b) for b in bits])
        plan.append((i % 8, 0, 0, (result.res_code, result.dout, result.ovr), bits))
    for i, bits in enumerate(bits_list):
        code = decode([int(b) for b in bits]).res_code
        offset = (i * 7919) % (2 * OFFSET_LIMIT + 1) - OFFSET_LIMIT
        gain = (i * 4271) % (2 * GAIN_LIMIT + 1) - GAIN_LIMIT
        if i % 10 == 3:
            offset, gain = 9000, -5000
        elif i % 10 == 7:
            offset, gain = -32768, 32767
        stored_offset, stored_gain = saturate(offset, OFFSET_LIMIT), saturate(gain, GAIN_LIMIT)
        plan.append(((i + 3) % 8, offset, gain, (code, *trimmed_dout(code, stored_offset, stored_gain)), bits))
    for i, bits in enumerate(bits_list):
        code = decode([int(b) for b in bits]).res_code
        offset = 16 * (i % 5) - 32
        edge = clamp_edge(code, offset) if abs(code) > 11000 else None
        for gain in edge or ():
            plan.append((i % 8, offset, gain, (code, *trimmed_dout(code, offset, gain)), bits))
    # Exact halves: a zero code less 8/16 or 24/16 LSB, and 3.5 LSB with the gain 14336/16384
    zero = next(bits for bits in bits_list if decode([int(b) for b in bits]).res_code == 0)
    for offset, gain in ((8, 0), (-8, 0), (24, 0), (-24, 0), (64, -2048), (-64, -2048)):
        plan.append((offset % 8, offset, gain, (0, *trimmed_dout(0, offset, gain)), zero))
    return plan


def test_the_cases_are_there():
    _, counts = streams()
    print(f"\n128-decision streams: {counts}")
    assert counts.get("idealloop.txt", 0) > 30 and counts.get("idealloop_corners.txt", 0) > 60


def test_the_plan_reaches_the_clamp_both_ways():
    edges = [expected for _, _, _, expected, _ in frames() if abs(expected[1]) == 2047]
    assert any(dout == 2047 and not ovr for _, dout, ovr in edges) and any(dout == 2047 and ovr for _, dout, ovr in edges)
    assert any(dout == -2047 and not ovr for _, dout, ovr in edges) and any(dout == -2047 and ovr for _, dout, ovr in edges)


def test_the_plan_holds_halves():
    halves = [expected[1] for _, offset, _, expected, _ in frames() if expected[0] == 0 and offset in (8, -8, 24, -24, 64, -64)]
    assert halves == [0, 1, -1, 2, -3, 4]


def test_rtl_matches_python_bit_for_bit(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the RTL can't be checked"
    plan = frames()
    (tmp_path / "bench.sv").write_text(BENCH)
    (tmp_path / "frames.txt").write_text("".join(f"{g} {offset} {gain} {bits}\n" for g, offset, gain, _, bits in plan))
    print(f"\ncompiling the RTL; {len(plan)} frames")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "bench.vvp", *map(str, SOURCES), "bench.sv"],
                   cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    print(run.stdout.strip())
    assert run.returncode == 0 and "time-out" not in run.stdout + run.stderr, run.stderr
    lines = (tmp_path / "results.txt").read_text().split("\n")[:-1]
    assert len(lines) == len(plan), f"{len(lines)} results for {len(plan)} frames"
    misses = []
    for line, (g, offset, gain, expected, _) in zip(lines, plan):
        index, res, dout, ovr = map(int, line.split())
        if (res, dout, bool(ovr)) != expected:
            misses.append(f"frame {index} G={g} words {offset} {gain}: RTL {res} {dout} {ovr}, Python {expected}")
    print(f"{len(plan) - len(misses)} of {len(plan)} frames equal")
    assert not misses, "\n".join(misses[:20])


@pytest.mark.parametrize("name", ["tutsig_decim.sv", "tutsig_trim.sv", "tutsig_top.sv"])
def test_sources_exist(name):
    assert (ROOT / "rtl" / name).is_file()
