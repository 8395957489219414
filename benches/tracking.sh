#!/usr/bin/env bash
# ==============================================================================
# tracking.sh: whole macro read at READY, 25 and 45 C
# ==============================================================================
set -euo pipefail
dir=${SIGNOFF_DIR:?tracking.sh runs under signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?no SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?no SIGNOFF_NETLIST}
root=$(pwd)

# ---- decks ----
[ -f "$root/build/sim/dapple_seq.vvp" ] || { echo "tracking.sh: build/sim/dapple_seq.vvp is missing (run make)" >&2; exit 1; }
# ngspice lowers the case of a path in sim_args: the object is linked beside each deck.
sed 's|\$ROOT/build/sim/dapple_seq.vvp|./dapple_seq.vvp|' top/dapple_therm.spice > "$dir/dapple_therm.spice"
# Icarus runs once in an ngspice process, so the two temperatures are two runs of macro.sp,
# each with signoff's header and its temperature replaced.
for temp in 25 45; do
    run="$dir/t$temp"
    mkdir -p "$run"
    ln -sf "$root/build/sim/dapple_seq.vvp" "$run/dapple_seq.vvp"
    {
        echo "* tracking: the macro at $temp C"
        grep -v '^\.param' "$header" | sed "s/^\.temp .*/.temp $temp/"
        echo ".include $netlist"
        sed -e '1d' -e "s|^\.include \.\./top/dapple_therm.spice|.include $dir/dapple_therm.spice|" \
            -e "s|^\.include chop_grid.inc|.include $root/benches/chop_grid.inc|" benches/macro.sp
        grep '^\.param' "$header"
    } > "$run/macro.sp"
    grep -q "^\.temp $temp\$" "$run/macro.sp" || { echo "tracking.sh: the header sets no .temp" >&2; exit 1; }
    ( cd "$run" && ngspice -b macro.sp > run.log 2>&1 ) &
done

# ---- runs and figure ----
status=0
for job in $(jobs -p); do wait "$job" || status=1; done
for temp in 25 45; do
    if [ $status -ne 0 ] || grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$dir/t$temp/run.log"; then
        echo "tracking.sh: ngspice failed at $temp C; see $dir/t$temp/run.log" >&2
        exit 1
    fi
done
python3 benches/tracking.py "$dir/t25" "$dir/t45"
