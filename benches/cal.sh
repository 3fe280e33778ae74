#!/bin/bash
set -euo pipefail

dir=${SIGNOFF_DIR:?run by signoff (signoff sim signoff/micresidue.toml cal)}
root=$PWD
cosim=$root/build/cosim/calctl_cosim.so
[ -f "$cosim" ] || { echo "cal.sh: error: $cosim is missing (make cosim)" >&2; exit 1; }

# DECKS
# The stage from the sign-off netlist with its wire loads (benches/stage_deck.sh), then this bench.
source "$root/benches/stage_deck.sh"
deck() {
    stage_deck "micresidue cal bench, ratio $1" "$root" || return 1
    local lower=()
    case $1 in -*) lower=(-e "/^xkofs\(33\|11\) /d" -e "s/^\*dn //") ;; esac
    sed -e 1d -e "/^\.include/d" -e "s/^\.param ratio=.*/.param ratio=$1/" -e "s|\$ROOT|$root|g" \
        "${lower[@]}" "$root/benches/cal.sp"
}

# RUNS
# side by side, or one after the other with CAL_JOBS=1 (for many seeds on few cores)
declare -A ratio=([up]=0.007 [dn]=-0.007) pid status
for run in up dn; do
    mkdir -p "$dir/$run"
    deck "${ratio[$run]}" > "$dir/$run/cal.sp" || exit 1
    ( cd "$dir/$run" && TIMEFORMAT="%U %S" && { time ngspice -b cal.sp > ngspice.log 2>&1; } 2> cpu.txt ) &
    pid[$run]=$!
    if [ "${CAL_JOBS:-2}" = 1 ]; then wait "${pid[$run]}" && status[$run]=0 || status[$run]=$?; fi
done
for run in up dn; do
    [ -n "${status[$run]:-}" ] || { wait "${pid[$run]}" && status[$run]=0 || status[$run]=$?; }
done

failed=0
for run in up dn; do
    if [ "${status[$run]}" != 0 ]; then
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
