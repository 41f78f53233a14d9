#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh   run one review deck in a scratch folder
# ------------------------------------------------------------------------------
set -eu

deck=${1:?usage: run.sh loopgain_ideal | dac_load | switch_ron corner vsup temp}
here=$(cd "$(dirname "$0")" && pwd)
run_dir=${RUN_DIR:-$here/../../../build/review}
mkdir -p "$run_dir"
cp "$here/$deck.sp" "$run_dir/"
cd "$run_dir"

# Corner include, kit decks only
if [ "$deck" = switch_ron ]; then
    corner=${2:?corner}
    vsup=${3:?supply}
    temp=${4:?temperature}
    : "${PDK_ROOT:?PDK_ROOT must be set}"
    {
        echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
        echo ".param vsup = $vsup"
        echo ".temp $temp"
    } > corner.inc
    tag=${deck}_${corner}_${vsup}_${temp}
else
    tag=$deck
fi

ngspice -b "$deck.sp" > "$tag.log" 2>&1
if [ "$deck" = switch_ron ]; then
    mv switch_ron_dc.txt "${tag}_dc.txt"
fi
grep -E '^[a-z0-9_]+ = ' "$tag.log"
