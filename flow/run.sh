#!/usr/bin/env bash
# Tutsig logic flow and routed timing
set -euo pipefail

root=$PWD
design=${TUTSIG_DESIGN:-tutsig_top}
sdc=$(realpath -m "${TUTSIG_SDC:-flow/$design.sdc}")
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
python=${PYTHON:-python3}

# Check the inputs
for file in flow/config.mk flow/timing.tcl flow/figures.py "$sdc" "$FLOW_HOME/Makefile"; do
    [[ -f $file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done
for tool in make openroad yosys "$python"; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Start from empty work folders
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/timing_*
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base

# Run the flow
# NUM_CORES stays at 1 because CI runs several benches side by side.
echo "flow: $design through the stock flow (sky130hd), log in $work/flow.log"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" DESIGN_NAME="$design" SDC_FILE="$sdc" NUM_CORES=1 finish) \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the flow failed" >&2
    exit 1
fi
echo "flow: routed in $((SECONDS - start)) s"

# Time each corner alone, with the flow's own Liberty
for corner in slow fast; do
    lib=$(make -s --no-print-directory -f flow/config.mk -f - "print-${corner^^}_LIB_FILES" \
        <<< 'print-%: ; @echo $($*)')
    [[ -f $lib ]] || { echo "flow: no single Liberty file for the $corner corner ($lib)" >&2; exit 1; }
    echo "flow: timing at the $corner corner ($(basename "$lib"))"
    if ! TIMING_CORNER=$corner TIMING_LIBERTY=$lib TIMING_ODB=$results/6_final.odb \
            TIMING_SPEF=$results/6_final.spef TIMING_SDC=$sdc TIMING_REPORT=$work/timing_$corner.rpt \
            openroad -exit -no_init -threads 1 flow/timing.tcl > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow: timing failed at the $corner corner" >&2
        exit 1
    fi
    if grep -E '^\[WARNING STA-[0-9]+\] .* not found' "$work/timing_$corner.log" >&2; then
        echo "flow: the SDC names objects that $design lacks" >&2
        exit 1
    fi
done

# Print the figures
# Routing violations are the detailed router's final count in 5_2_route.json, which must match the
# entries of 5_route_drc.rpt. Antenna violations are the nets of the check after routing, also in
# 5_2_route.json. Unrouted nets and slacks come from the timing logs, cells and core area from
# 6_report.json.
"$python" flow/figures.py "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$logs/6_report.json" \
    "$work/timing_slow.log" "$work/timing_fast.log"
