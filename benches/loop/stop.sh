# whether the settling run may stop, as an ngspice variable in stop.sp: the ten comparisons after the first
# hold and the in-lock window are in, or the window cannot end by comparison cap, or the deadline for a
# hold has passed
# usage: sh stop.sh ROOT MEAS N LEVEL HOLD_BY CAP, in the run folder
root=$1 meas=$2 n=$3 level=$4 hold_by=$5 cap=$6
from=$(cat from.txt)
"$meas" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$n" --level "$level" \
    --from "$from" --hold-by "$hold_by" loop.txt > check.fig 2> check.err
done=0
if grep -q '^lock_error_ps ' check.fig; then
    hold=$(awk '$1 == "hold_comparison" { print $3 }' check.fig)
    if [ -z "$hold" ]; then
        done=1
    else
        status=$(awk -v from="$from" -v level="$level" -v hold="$hold" -v cap="$cap" \
            -f "$root/benches/loop/window.awk" loop.txt 2>> check.err | awk '{ print $1 }')
        [ "$status" = wait ] || done=1
    fi
fi
printf '*ng_script\n.control\nset done = %d\n.endc\n' "$done" > stop.sp
