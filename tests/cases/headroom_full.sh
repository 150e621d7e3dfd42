#!/bin/sh
# ==============================================================================
# headroom_full.sh     headroom of the full finger case against the schematic
# ==============================================================================
# Runs cosine-gain headroom at tt on headroom_extracted.spice, every device
# in fingers (332), and on the case schematic as its own extraction, and
# fails where sat_min differs by 1 mV or more. The finger run takes about
# half a minute, too long for tests/all.tcl.
#
# usage: sh tests/cases/headroom_full.sh [FOLDER]    (from the project root)

set -eu

cases=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$(dirname "$cases")")
work=${1:-$(mktemp -d)}
kit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"

# start-up file and tt header, as signoff writes them
mkdir -p "$work/init"
cp "$kit/.spiceinit" "$work/init/"
cat > "$work/header.spice" <<HEADER
* tt
.lib $kit/models/cornerMOSlv.lib mos_tt
.lib $kit/models/cornerRES.lib res_typ
.lib $kit/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
HEADER

run() {
    mkdir -p "$work/$1"
    env PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$work/init" SIGNOFF_CORNER=tt \
        SIGNOFF_DIR="$work/$1" SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$2" \
        tclsh "$root/bin/cosine-gain" headroom \
            --schematic "$cases/headroom_otra.spice" --bench "$cases/headroom_op.sp" \
        > "$work/$1/figures.txt"
    sed -n 's/^sat_min = //p' "$work/$1/figures.txt"
}

fingers=$(run fingers "$cases/headroom_extracted.spice")
whole=$(run whole "$cases/headroom_otra.spice")
echo "sat_min: fingers $fingers V, schematic $whole V ($work)"
if [ -z "$fingers" ] || [ -z "$whole" ]; then
    echo "headroom_full: a run printed no sat_min" >&2
    exit 1
fi
awk -v a="$fingers" -v b="$whole" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d < 1e-3) }'
