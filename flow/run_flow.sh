#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run_flow.sh  OpenROAD flow and power of burnish_cal
#------------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: run_flow.sh OUTDIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
design=burnish_cal
platform=ihp-sg13g2
results="$out/results/$platform/$design/base"
reports="$out/reports/$platform/$design/base"
libs="$FLOW_HOME/platforms/$platform/lib"

#------------------------------------------------------------------------------
# Run folder
#------------------------------------------------------------------------------
rm -rf "$out/hooks" "$out/home" "$out/logs" "$out/objects" "$out/reports" "$out/results" \
       "$out/flow.log" "$out/power.log" "$out/done"
mkdir -p "$out/hooks" "$out/home/runtime"
chmod 700 "$out/home/runtime"

# The tools keep their settings under the run, and the flow's Python scripts
# leave no byte code in FLOW_HOME.
export HOME="$out/home"
export XDG_RUNTIME_DIR="$out/home/runtime"
export PYTHONDONTWRITEBYTECODE=1

#------------------------------------------------------------------------------
# Flow hooks
#------------------------------------------------------------------------------
# tracks on the cells' grid
cat > "$out/hooks/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
EOF

cat > "$out/hooks/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# The port delays follow the built tree, so the SDC is read again before the
# repair. SDC_FILE is unset in this stage, hence BURNISH_SDC.
cat > "$out/hooks/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(BURNISH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# worst paths of each corner on the extracted layout
cat > "$out/hooks/corner_reports.tcl" <<'EOF'
foreach corner $::env(CORNERS) {
    set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
    sta::redirect_file_begin $report
    sta::report_line "corner $corner"
    report_units
    report_checks -path_delay max -scenes $corner -digits 4 -format full_clock_expanded
    report_checks -path_delay min -scenes $corner -digits 4 -format full_clock_expanded
    sta::redirect_file_end
}
EOF

#------------------------------------------------------------------------------
# Flow
#------------------------------------------------------------------------------
# The flow stops before its own lvs target, which fails as installed (the
# platform's KLAYOUT_LVS_FILE is commented out).
started=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        FLOW_VARIANT=base all > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "run_flow: the flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - started ))" | tee "$out/flow_time.txt"

# A clean route leaves its DRC and antenna reports empty.
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$reports/6_finish.rpt" "$reports/6_timing_slow.rpt" "$reports/6_timing_fast.rpt" \
            "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
    [ -f "$file" ] || { echo "run_flow: $file is missing" >&2; exit 1; }
done

#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------
# During the search every signal net is given 0.2 transitions a cycle at a
# 0.5 duty, rst_n none, and the clock its own 1 MHz from the SDC.
cat > "$out/hooks/power.tcl" <<EOF
define_corners typ slow fast
read_liberty -corner typ  $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

set ::clock_tree_built 1
source $root/flow/constraint.sdc
read_spef $results/6_final.spef

# The activity is set again before each report: without that, OpenROAD
# reports zero power at every scene after the first.
sta::redirect_file_begin $reports/6_power.rpt
foreach corner {typ slow fast} {
    set_power_activity -global -activity 0.2 -duty 0.5
    set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
    sta::report_line "corner \$corner"
    report_power -scene \$corner -digits 6
}

# after done: the clock keeps running, every other net holds
set_power_activity -global -activity 0.0 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
sta::report_line "corner typ_idle"
report_power -scene typ -digits 6
sta::redirect_file_end
EOF

if ! openroad -no_init -no_splash -exit "$out/hooks/power.tcl" > "$out/power.log" 2>&1; then
    tail -n 40 "$out/power.log" >&2
    echo "run_flow: the power report failed, see $out/power.log" >&2
    exit 1
fi
grep -q "^corner fast" "$reports/6_power.rpt" || { echo "run_flow: $reports/6_power.rpt is incomplete" >&2; exit 1; }
echo "run_flow: finished in $out"
