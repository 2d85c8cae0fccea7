#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# make_spef.sh
# Places, routes and extracts the ring ro11
# ---------------------------------------------------------------------------
#
# Usage: ring/make_spef.sh [-j CORES] [-o SPEF] [BUILD_DIR]
#
# Runs the OpenROAD flow (platform sky130hd) on ring/ro11.v as written and
# writes ring/ro11.spef, or the file given with -o. The flow runs in
# BUILD_DIR, which must be new or empty and lie outside the repository. By
# default it is a fresh folder under TMPDIR, which is removed after a
# successful run and kept after a failure. CORES defaults to nproc.
#
# It needs OpenROAD-flow-scripts in FLOW_HOME (default /opt/orfs/flow),
# openroad 26Q2, yosys 0.69 and sta 3.1.0 on PATH, make, and the kit under
# PDK_ROOT, whose sky130_fd_sc_hd tt_025C_1v80 Liberty file is used to check
# that OpenSTA reads the SPEF with no warning.
#
# The SPEF's date line is replaced by a fixed text, and a first comment line
# names this script, so that every run writes the same file.

set -euo pipefail

ring_dir="$(cd "$(dirname "$0")" && pwd)"
repo_dir="$(cd "$ring_dir/.." && pwd)"
flow_dir="$ring_dir/flow"

export TERM=xterm
export TMPDIR="${TMPDIR:-/tmp}"

fail() {
    echo "make_spef.sh: $*" >&2
    exit 1
}

usage() {
    echo "usage: ring/make_spef.sh [-j CORES] [-o SPEF] [BUILD_DIR]" >&2
    exit 2
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------
cores="$(nproc)"
spef="$ring_dir/ro11.spef"
while getopts "j:o:h" option; do
    case "$option" in
        j) cores="$OPTARG" ;;
        o) spef="$OPTARG" ;;
        *) usage ;;
    esac
done
shift $((OPTIND - 1))
[ $# -le 1 ] || usage
build_arg="${1:-}"

[[ "$cores" =~ ^[1-9][0-9]*$ ]] \
    || fail "-j must be a whole number of cores, 1 or more (got '$cores')"
[ ! -d "$spef" ] || fail "-o $spef is a folder; give the path of the SPEF file"

# ---------------------------------------------------------------------------
# Tools and versions
# ---------------------------------------------------------------------------
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$flow_home/Makefile" ] \
    || fail "no OpenROAD flow Makefile in $flow_home; set FLOW_HOME to the flow folder of OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] \
    || fail "PDK_ROOT is not set; set it to the folder that holds sky130A"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
[ -r "$liberty" ] || fail "cannot read the kit's Liberty file $liberty; check PDK_ROOT"

for tool in make openroad yosys sta; do
    command -v "$tool" >/dev/null \
        || fail "$tool is not on PATH; install it or add its folder to PATH"
done

check_version() {
    local tool="$1" found="$2" expected="$3"
    [ "$found" = "$expected" ] \
        || fail "$tool version '$found' found, '$expected' expected; the flow files were made for $expected"
}
openroad_version="$(openroad -version 2>&1 | head -n 1 | tr -d '[:space:]')"
yosys_version="$(yosys -V 2>&1 | sed -n 's/^Yosys \([0-9][0-9.]*\).*/\1/p' | head -n 1)"
sta_version="$(sta -version 2>&1 | head -n 1 | tr -d '[:space:]')"
check_version openroad "$openroad_version" 26Q2
check_version yosys    "$yosys_version"    0.69
check_version sta      "$sta_version"      3.1.0

# ---------------------------------------------------------------------------
# Build folder
# ---------------------------------------------------------------------------
check_outside() {
    case "$1/" in
        "$repo_dir"/*) fail "$2 $1 lies inside the repository; give one outside it, such as under /tmp" ;;
    esac
    [[ "$1" != *[[:space:]]* ]] \
        || fail "$2 '$1' holds a space, which the flow's make files cannot take; give another"
}
if [ -n "$build_arg" ]; then
    build_dir="$(realpath -m "$build_arg")"
    check_outside "$build_dir" "build folder"
    mkdir -p "$build_dir" || fail "cannot make the build folder $build_dir"
    [ -z "$(ls -A "$build_dir")" ] \
        || fail "build folder $build_dir is not empty; give a new or empty folder, because the flow would reuse results left there"
    keep_build=1
else
    check_outside "$(realpath -m "$TMPDIR")" TMPDIR
    build_dir="$(mktemp -d "$TMPDIR/ro11_flow.XXXXXX")"
    keep_build=0
fi

log="$build_dir/flow.log"
on_exit() {
    local status=$?
    if [ $status -ne 0 ]; then
        echo "make_spef.sh: failed, build folder kept in $build_dir" >&2
    elif [ $keep_build -eq 0 ]; then
        rm -rf "$build_dir"
    fi
}
trap on_exit EXIT

start=$SECONDS

# ---------------------------------------------------------------------------
# Flow up to the final report
# ---------------------------------------------------------------------------
results="$build_dir/results/sky130hd/ro11/base"
report_log="$build_dir/logs/sky130hd/ro11/base/6_report.log"

echo "flow: sky130hd, $cores cores, in $build_dir"
if ! (cd "$build_dir" && make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$flow_dir/config.mk" \
        FLOW_HOME="$flow_home" \
        WORK_HOME="$build_dir" \
        NUM_CORES="$cores" \
        OPENROAD_EXE="$(command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" \
        OPENSTA_EXE="$(command -v sta)" \
        "$report_log") >"$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "the flow failed; its log is $log"
fi
[ -f "$results/6_final.odb" ] || fail "the flow wrote no $results/6_final.odb; see $log"

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------
raw="$build_dir/ro11.raw.spef"
if ! RING_ODB="$results/6_final.odb" \
        RCX_RULES="$flow_home/platforms/sky130hd/rcx_patterns.rules" \
        RING_SPEF="$raw" \
        openroad -no_init -exit "$flow_dir/extract.tcl" >"$build_dir/extract.log" 2>&1; then
    tail -n 30 "$build_dir/extract.log" >&2
    fail "extraction failed; its log is $build_dir/extract.log"
fi
[ -s "$raw" ] || fail "extraction wrote no SPEF; see $build_dir/extract.log"

# The date is the one line that differs between runs.
[ "$(grep -c '^\*DATE ' "$raw")" -eq 1 ] \
    || fail "the extracted SPEF $raw has no single *DATE line to replace"
stamped="$build_dir/ro11.spef"
{
    echo "// Generated by ring/make_spef.sh from ring/ro11.v with the OpenROAD flow (sky130hd)"
    sed 's/^\*DATE .*/*DATE "generated by ring\/make_spef.sh"/' "$raw"
} >"$stamped"

# ---------------------------------------------------------------------------
# OpenSTA reads it with no warning
# ---------------------------------------------------------------------------
sta_log="$build_dir/read_spef.log"
RING_LIBERTY="$liberty" RING_VERILOG="$ring_dir/ro11.v" RING_SPEF="$stamped" \
    sta -no_init -no_splash -exit "$flow_dir/read_spef.tcl" >"$sta_log" 2>&1 \
    || { cat "$sta_log" >&2; fail "OpenSTA could not read the SPEF"; }
if grep -Eiq 'warning|error' "$sta_log"; then
    cat "$sta_log" >&2
    fail "OpenSTA warned while reading the SPEF"
fi
grep -q '^Found 0 unannotated drivers' "$sta_log" \
    && grep -q '^Found 0 partially unannotated drivers' "$sta_log" \
    || { cat "$sta_log" >&2; fail "OpenSTA left drivers of the ring without parasitics"; }

mkdir -p "$(dirname "$spef")"
cp "$stamped" "$spef.tmp"
mv "$spef.tmp" "$spef"

# Coupling capacitors are listed under both of their nets.
awk -v spef="$spef" -v seconds=$((SECONDS - start)) '
    /^\*C_UNIT /                 { femtofarads = $2 * ($3 == "PF" ? 1000 : $3 == "FF" ? 1 : 0) }
    /^\*D_NET /                  { nets++; total += $3; next }
    /^\*/                        { section = $1; next }
    section == "*RES" && NF == 4 { resistors++ }
    section == "*CAP" && NF == 3 { grounded++ }
    section == "*CAP" && NF == 4 { coupling++ }
    END {
        if (!femtofarads) { print "make_spef.sh: no *C_UNIT in PF or FF in " spef > "/dev/stderr"; exit 1 }
        printf "wrote %s: %d nets, %d resistors, %d grounded and %d coupling capacitors, %.3f fF over the nets, %d s\n",
            spef, nets, resistors, grounded, coupling / 2, total * femtofarads, seconds
    }' "$spef"
