# whether the settling run may stop, as an ngspice variable in held.sp: the ten comparisons after the first
# hold are in, or the deadline for a hold has passed
# usage: sh held.sh MEAS N LEVEL HOLD_BY, in the run folder
"$1" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$2" --level "$3" \
    --from "$(cat from.txt)" --hold-by "$4" loop.txt > check.fig 2> check.err
awk '$1 == "lock_error_ps" { done = 1 } END { printf "*ng_script\n.control\nset held = %d\n.endc\n", done }' check.fig > held.sp
