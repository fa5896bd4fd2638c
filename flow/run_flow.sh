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
: "${PDK_ROOT:?PDK_ROOT must point at the kit, whose cell models run the routed netlist}"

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
       "$out/activity" "$out/flow.log" "$out/power.log" "$out/done"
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
            "$results/6_final.v" "$reports/6_finish.rpt" "$reports/6_timing_slow.rpt" "$reports/6_timing_fast.rpt" \
            "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
    [ -f "$file" ] || { echo "run_flow: $file is missing" >&2; exit 1; }
done

# The platform marks the kit's clock gate dont_use, so the routed netlist is
# checked for its one instance.
if [ "$(grep -c "^ *sg13g2_lgcp_1 " "$results/6_final.v")" != 1 ]; then
    echo "run_flow: the routed netlist does not hold exactly one sg13g2_lgcp_1" >&2
    exit 1
fi

#------------------------------------------------------------------------------
# Activity
#------------------------------------------------------------------------------
# The routed netlist runs in Icarus on the kit's cell models, and each window
# of the power testbench leaves its own VCD: the seven bits of the search,
# 400 cycles after done with the gate closed, and one tracking step.
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
activity="$out/activity"
mkdir -p "$activity"
if ! iverilog -g2012 -Wno-timescale -I "$root/tb" -s burnish_cal_power_tb -o "$activity/power_tb.vvp" \
        "$results/6_final.v" "$root/tb/burnish_cal_power_tb.sv" \
        -l "$cells/sg13g2_udp.v" -l "$cells/sg13g2_stdcell.v" > "$activity/compile.log" 2>&1; then
    grep -v "sorry: ifnone" "$activity/compile.log" | tail -n 20 >&2
    echo "run_flow: the routed netlist does not compile, see $activity/compile.log" >&2
    exit 1
fi
for window in search idle track; do
    if ! vvp -n "$activity/power_tb.vvp" +window=$window +vcd="$activity/$window.vcd" \
            > "$activity/$window.log" 2>&1 || [ ! -s "$activity/$window.vcd" ]; then
        tail -n 20 "$activity/$window.log" >&2
        echo "run_flow: the $window window of the routed netlist failed" >&2
        exit 1
    fi
done

#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------
# Each report reads its window's VCD, which annotates every cell pin of the
# routed netlist, the gated clock tree included. The VCD is read again before
# each report because OpenROAD otherwise reports zero power at every scene
# after the first.
cat > "$out/hooks/power.tcl" <<EOF
define_corners typ slow fast
read_liberty -corner typ  $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

set ::clock_tree_built 1
source $root/flow/constraint.sdc
read_spef $results/6_final.spef

proc report_window {section scene window} {
    read_vcd -scope burnish_cal_power_tb/dut $activity/\$window.vcd
    report_activity_annotation
    sta::redirect_file_append_begin $reports/6_power.rpt
    sta::report_line "corner \$section"
    report_power -scene \$scene -digits 6
    sta::redirect_file_end
}

file delete -force $reports/6_power.rpt
foreach corner {typ slow fast} {
    report_window \$corner \$corner search
}
report_window typ_idle  typ idle
report_window typ_track typ track
EOF

if ! openroad -no_init -no_splash -exit "$out/hooks/power.tcl" > "$out/power.log" 2>&1; then
    tail -n 40 "$out/power.log" >&2
    echo "run_flow: the power report failed, see $out/power.log" >&2
    exit 1
fi
grep -q "^corner typ_track" "$reports/6_power.rpt" || { echo "run_flow: $reports/6_power.rpt is incomplete" >&2; exit 1; }
echo "run_flow: finished in $out"
