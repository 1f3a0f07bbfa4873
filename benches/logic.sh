#!/usr/bin/env bash
# Tutsig logic bench
set -u -o pipefail

out=${SIGNOFF_DIR:-build/rtl/logic}
sources=(rtl/tutsig_ctrl.sv rtl/tutsig_decim.sv rtl/tutsig_trim.sv rtl/tutsig_top.sv model/tutsig_model.sv rtl/tb_tutsig_logic.sv)

# Check the sources
for file in "${sources[@]}"; do
  if [[ ! -f $file ]]; then
    echo "logic: $file is missing" >&2
    exit 1
  fi
done
mkdir -p "$out"

# Compile and run
echo "logic: compiling ${#sources[@]} files"
if ! iverilog -g2012 -Wall -o "$out/tb_tutsig_logic.vvp" "${sources[@]}"; then
  echo "logic: compile failed" >&2
  exit 1
fi
echo "logic: running"
vvp -n "$out/tb_tutsig_logic.vvp" | tee "$out/logic.log"
status=${PIPESTATUS[0]}
if [[ $status -ne 0 ]]; then
  echo "logic: run failed (exit $status)" >&2
  exit 1
fi

# Require each figure once
for name in failures unknowns; do
  if [[ $(grep -Ec "^$name = [0-9]+$" "$out/logic.log") -ne 1 ]]; then
    echo "logic: no single '$name = N' line" >&2
    exit 1
  fi
done
