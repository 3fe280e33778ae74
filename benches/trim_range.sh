#!/bin/bash
# trim_range: the reference term at trim codes 16, 31 and 0 on the whole stage (benches/trim_range.sp),
# run by signoff as a command so that the core comes from the sign-off netlist with its own wiring.
set -euo pipefail

dir=${SIGNOFF_DIR:?run by signoff (signoff sim signoff/stage_drawn.toml trim_range)}
root=$PWD
source "$root/benches/stage_deck.sh"

{ stage_deck "micresidue trim range bench" "$root"
  sed -e 1d -e "/^\.include/d" "$root/benches/trim_range.sp"; } > "$dir/trim_range.sp"
cd "$dir"
TIMEFORMAT="%U %S"
{ time ngspice -b trim_range.sp > ngspice.log 2>&1; } 2> cpu.txt || {
    echo "trim_range.sh: error: ngspice failed, see $dir/ngspice.log" >&2; exit 1; }
if grep -Eq "^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|no such vector" ngspice.log; then
    echo "trim_range.sh: error: the run reports an error, see $dir/ngspice.log" >&2; exit 1
fi
[ -s trim_range.dat ] || { echo "trim_range.sh: error: the run wrote no waveforms" >&2; exit 1; }
echo "# $(grep -m1 '^\* core:' trim_range.sp | cut -c3-), ngspice $(awk '{printf "%.0f", $1 + $2}' cpu.txt) s of CPU"
cd "$root"
python3 benches/measure.py trim_range "$dir/trim_range.dat" --vdd "$SIGNOFF_VDD" --vcm "$SIGNOFF_VCM" --from 0.25e-6
