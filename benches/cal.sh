#!/bin/bash
# The cal bench: benches/cal.sp with the ratio moved up and down, two ngspice runs side by side.
set -euo pipefail

dir=${SIGNOFF_DIR:?run by signoff (signoff sim signoff/micresidue.toml cal)}
root=$PWD
cosim=$root/build/cosim/calctl_cosim.so
[ -f "$cosim" ] || { echo "cal.sh: error: $cosim is missing (make cosim)" >&2; exit 1; }

# DECKS
# The sign-off header (models, corner, seed) and netlist (the listed cells) come first; the stage
# wiring follows without its own includes of the cells, and with its wire loads read in.
deck() {
    echo "micresidue cal bench, ratio $1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e "/^\.include wires\.spice/{r $root/ip/wires.spice" -e "d}" \
        -e "/^\.include core_wires\.spice/{r $root/ip/core_wires.spice" -e "d}" -e "/^\.include/d" "$root/ip/stage.spice"
    cat "$root/benches/fixture.spice"
    local lower=()
    case $1 in -*) lower=(-e "/^xkofs\(33\|11\) /d" -e "s/^\*dn //") ;; esac
    sed -e 1d -e "/^\.include/d" -e "s/^\.param ratio=.*/.param ratio=$1/" -e "s|\$ROOT|$root|g" \
        "${lower[@]}" "$root/benches/cal.sp"
}

# RUNS
declare -A ratio=([up]=0.007 [dn]=-0.007) pid
for run in up dn; do
    mkdir -p "$dir/$run"
    deck "${ratio[$run]}" > "$dir/$run/cal.sp"
    ( cd "$dir/$run" && TIMEFORMAT="%U %S" && { time ngspice -b cal.sp > ngspice.log 2>&1; } 2> cpu.txt ) &
    pid[$run]=$!
done

failed=0
for run in up dn; do
    if ! wait "${pid[$run]}"; then
        echo "cal.sh: error: ngspice failed in the $run run, see $dir/$run/ngspice.log" >&2
        failed=1
    elif grep -Eq "^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|no such vector" "$dir/$run/ngspice.log"; then
        echo "cal.sh: error: the $run run reports an error, see $dir/$run/ngspice.log" >&2
        failed=1
    elif [ ! -s "$dir/$run/cal.dat" ]; then
        echo "cal.sh: error: the $run run wrote no waveforms" >&2
        failed=1
    fi
done
[ $failed = 0 ] || exit 1

for run in up dn; do
    echo "# $run run: ratio ${ratio[$run]}, ngspice $(awk '{printf "%.0f", $1 + $2}' "$dir/$run/cpu.txt") s of CPU"
done

# FIGURES
python3 "$root/benches/measure.py" cal "$dir/up/cal.dat" "$dir/dn/cal.dat" \
    --vdd "$SIGNOFF_VDD" --vcm "$SIGNOFF_VCM" --from 7.95e-6
