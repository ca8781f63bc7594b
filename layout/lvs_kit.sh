#!/usr/bin/env bash
# usage: layout/lvs_kit.sh [layout.gds] [schematic.spice] [run folder]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
gds=$(realpath -m "${1:-$root/build/gds/k1.gds}")
schematic=$(realpath -m "${2:-$root/netlist/k1.spice}")
run_dir=$(realpath -m "${3:-$root/build/lvs_kit}")

# the kit is fixed, whatever PDK the shell was set up for
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT PDK=ihp-sg13g2
export KLAYOUT_PATH=$PDK_ROOT/$PDK/libs.tech/klayout
runner=$PDK_ROOT/$PDK/libs.tech/klayout/tech/lvs/run_lvs.py

fail() {
    echo "lvs_kit: FAIL: $*" >&2
    exit 1
}

command -v klayout >/dev/null || fail "klayout not found"
command -v python3 >/dev/null || fail "python3 not found"
[[ -f $runner ]] || fail "kit LVS runner not found: $runner"
[[ -f $gds ]] || fail "layout not found: $gds"
[[ -f $schematic ]] || fail "schematic not found: $schematic"

rm -rf "$run_dir"
mkdir -p "$run_dir"

# the kit reader builds devices only from M and R cards, and takes X cards for subcircuit calls
# the kit deck reports a bent poly resistor w longer than the PCell l that the schematic carries,
# so the copy for this run gets l + w on every resistor with b > 0, and there the model default ps=0.18u where none is given
cdl=$run_dir/k1.cdl
awk '
    function microns(text) {
        if (text !~ /^[0-9.]+u$/) { bad = bad " " text; return 0 }
        return substr(text, 1, length(text) - 1) + 0
    }
    function find_model(    field) {
        for (field = 2; field <= NF; field++)
            if (tolower($field) ~ /^(sg13_(hv|lv)_(nmos|pmos)|rppd|ptap1|ntap1)$/) return field
        return 0
    }

    /^[Xx]/ && (at = find_model()) {
        model = tolower($at)
        if (model ~ /mos$/) $0 = "M" substr($0, 2)
        else { $0 = "R" substr($0, 2); resistor = (model == "rppd") }
    }
    resistor {
        width = ""; length_at = 0; bends = 0; spacing = 0
        for (field = 2; field <= NF; field++) {
            if ($field ~ /^w=/) width = microns(substr($field, 3))
            if ($field ~ /^l=/) length_at = field
            if ($field ~ /^b=/) bends = substr($field, 3) + 0
            if ($field ~ /^ps=/) spacing = 1
        }
        if (bends > 0 && length_at && width != "")
            $length_at = sprintf("l=%gu", microns(substr($length_at, 3)) + width)
        if (bends > 0 && !spacing) $0 = $0 " ps=0.18u"
        resistor = 0
    }
    { print }
    END { if (bad != "") { print "unreadable resistor size:" bad > "/dev/stderr"; exit 1 } }
' "$schematic" >"$cdl" || fail "cannot convert $schematic for the kit reader"
grep -qi '^\.subckt k1 ' "$cdl" || fail "no .subckt k1 in $schematic"

# the runner's exit code says nothing about the match, so the layout log is read below
python3 "$runner" --layout="$gds" --netlist="$cdl" --topcell=k1 \
    --run_dir="$run_dir" --run_mode=deep >"$run_dir/run.txt" 2>&1 \
    || fail "run_lvs.py exited with $?; see $run_dir/run.txt"

log=$run_dir/$(basename "$gds" .gds).log
[[ -f $log ]] || fail "no layout log $log; see $run_dir/run.txt"

if grep -q "Congratulations! Netlists match." "$log"; then
    echo "lvs_kit: PASS: netlists match ($log)"
    exit 0
fi
if grep -q "ERROR : Netlists don't match" "$log"; then
    fail "netlists do not match; see $log and $run_dir/$(basename "$gds" .gds).lvsdb"
fi
fail "no match result in $log"
