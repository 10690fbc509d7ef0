#!/usr/bin/env bash
# Everything that CI checks
set -u -o pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-2}
failed=()
times=()

# Run one step and keep its time
step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name: $*"
    "$@"
    local status=$?
    local took=$((SECONDS - start))
    times+=("$(printf '%-22s %5d s  %s' "$name" "$took" "$([ $status -eq 0 ] && echo ok || echo "failed ($status)")")")
    echo "== $name: $took s, exit $status"
    [ $status -eq 0 ] || failed+=("$name")
    return $status
}

# Print the step times
summary() {
    echo
    echo "Step times (s)"
    printf '%s\n' "${times[@]}"
    echo "total ${SECONDS} s"
}

step tools tests/tools.sh || { summary; exit 1; }
step unit make unit
step faults_check tclsh tests/faults_check.tcl signoff/weft.toml
step extract make -j"$jobs" extract || { summary; exit 1; }
step glue make glue
step nets make -j"$jobs" nets
step wire_temperature tclsh tests/wire_temperature.tcl
# Start the kit's cache first, since it is the longest and would otherwise
# run alone at the end
step characterise make -j"$jobs" kit libs samples || { summary; exit 1; }
step mismatch make -j"$jobs" mc mc-off
step mc_check tclsh tests/mc_check.tcl
step ccs tclsh tests/ccs_check.tcl build/liberty/*/*.lib build/liberty/kit/*/*.lib build/samples/weft_ccs__GtKttTtVt.lib
step limits tclsh tests/limits_check.tcl build/liberty/*/*.lib build/liberty/kit/*/*.lib build/samples/*.lib
step spef make -j"$jobs" spef
step spef_check tclsh tests/spef_check.tcl GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl
step segment_check tclsh tests/segment_check.tcl GtKttTtVt GtKssThVl
step sdf_check tclsh tests/sdf_check.tcl GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl
step pi_check tclsh tests/pi_check.tcl
step axes_check tclsh tests/axes_check.tcl GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl
step disable tclsh tests/replay.tcl disable build/liberty/*/weft__*.lib
step output_replay tclsh tests/replay.tcl output build/liberty/*/weft__*.lib
step disable_kit tclsh tests/replay.tcl disable -library char/kit.tcl build/liberty/kit/*/kit__*.lib
step output_replay_kit tclsh tests/replay.tcl output -library char/kit.tcl build/liberty/kit/*/kit__*.lib
step ladder tclsh tests/ladder.tcl
step verilog bin/weft check-verilog GtKttTtVt
step abc tclsh tests/abc_read.tcl build/liberty/*/*.lib build/liberty/kit/*/*.lib build/samples/*.lib
step signoff-weft signoff run signoff/weft.toml
step stage_check tclsh tests/stage_check.tcl GtKttTtVt logic_short
step path_check tclsh tests/path_check.tcl GtKttTtVt
step signoff-weft_models signoff run signoff/weft_models.toml
step report make report
step signoff-kit signoff run signoff/kit.toml
step kit_reference make kit-reference
step pending tclsh tests/pending.tcl
summary

if [ ${#failed[@]} -gt 0 ]; then
    echo "failed steps: ${failed[*]}"
    exit 1
fi
echo "every step passed"
