#!/usr/bin/env bash
# usage: study/ota_sizing/extracted.sh RUNDIR NAME [GROUP.KEY=VALUE ...] [shifts=X,X,X,X,X]
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: study/ota_sizing/extracted.sh RUNDIR NAME [GROUP.KEY=VALUE ...] [shifts=X,X,X,X,X]" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/../.." && pwd)
rundir=$1
name=$2
shift 2
tree=$rundir/$name

# changes, read before anything is copied
changes=()
shifts=""
for change in "$@"; do
    if [[ $change =~ ^shifts= ]]; then
        if ! [[ $change =~ ^shifts=([0-9]+(\.[0-9]+)?(,[0-9]+(\.[0-9]+)?){4})$ ]]; then
            echo "extracted.sh: cannot read '$change', want shifts= and five row shifts in um, comma-separated" >&2
            exit 2
        fi
        shifts=${BASH_REMATCH[1]//,/ }
        continue
    fi
    if ! [[ $change =~ ^([a-z_]+)\.(w|l|nf)=([0-9]+(\.[0-9]+)?)$ ]]; then
        echo "extracted.sh: cannot read '$change', want GROUP.KEY=VALUE with KEY w, l or nf" >&2
        exit 2
    fi
    changes+=("${BASH_REMATCH[1]} ${BASH_REMATCH[2]} ${BASH_REMATCH[3]}")
done

# a copy of the project with the changed sizes in params.tcl and the schematic
mkdir -p "$tree"
rsync -a --delete --exclude build --exclude .git "$root/" "$tree/"
params=$tree/blocks/ota/params.tcl
schematic=$tree/blocks/ota/ota.spice
for change in "${changes[@]}"; do
    read -r group key value <<< "$change"
    sed -i -E "s/^(    $group +\{kind [np]fet .*\b$key +)[0-9.]+/\1$value/" "$params"
    grep -qE "^    $group +\{kind [np]fet .*\b$key +$value\b" "$params" \
        || { echo "extracted.sh: no $group $key in params.tcl" >&2; exit 1; }
    sed -i -E "s/\b${group}_$key=[0-9.]+/${group}_$key=$value/" "$schematic"
    grep -qE "\b${group}_$key=$value\b" "$schematic" \
        || { echo "extracted.sh: no ${group}_$key in ota.spice" >&2; exit 1; }
done

if [ -n "$shifts" ]; then
    layout=$tree/blocks/ota/layout.tcl
    sed -i -E "s/-shifts \{[^}]*\}/-shifts {$shifts}/" "$layout"
    grep -qF -- "-shifts {$shifts}" "$layout" || { echo "extracted.sh: no -shifts in layout.tcl" >&2; exit 1; }
fi

# Only the OTA is built, because the integrator places it by its pins, which
# a candidate may move.
cd "$tree"
make build/params/ota.ok build/spice/ota.spice build/gds/ota.gds > "$rundir/$name.make.txt" 2>&1 \
    || { tail -20 "$rundir/$name.make.txt"; exit 1; }
signoff sim study/ota_sizing/transfer.toml transfer > "$rundir/$name.transfer.txt" 2>&1 \
    || { tail -20 "$rundir/$name.transfer.txt"; exit 1; }
# a missed row ends signoff sim with a failure, so the run is judged by its figures
signoff sim signoff/sc_integrator.toml ota_ac > "$rundir/$name.ac.txt" 2>&1 || true
values=build/signoff/sc_integrator.sim.ota_ac/spec/values.csv
if [ ! -f "$values" ] || [ "$(grep -c '^dc_gain,\|^dc_gain_low_supply,\|^phase_margin,' "$values")" != 28 ]; then
    tail -20 "$rundir/$name.ac.txt"
    echo "extracted.sh: ota_ac did not give 21 gains and 7 phase margins" >&2
    exit 1
fi

# figures
for corner in tt ss_cold ss_hot ff_hot ff_cold ff_3v0_hot_iref_high ss_rc_low_iref_high; do
    log=build/signoff/ota_transfer.sim.transfer/spec/transfer/$corner/run.log
    value=$(sed -n 's/^settling_ns = \([-+0-9.eE]*\)$/\1/p' "$log" 2>/dev/null)
    if [ -z "$value" ]; then
        echo "extracted.sh: no settling_ns in $log" >&2
        exit 1
    fi
    echo "$name,settling_ns,$corner,$value"
done
grep -v '^row,' "$values" | cut -d, -f1-3 | sed "s/^/$name,/"
