# whether the last ten comparisons hold (under 10 ps, count exact), as an ngspice variable in held.sp
# usage: sh held.sh MEAS N LEVEL, in the run folder
"$1" lock --ref "v(xdut.ref)" --fb "v(xdut.fb)" --clk "v(xdut.divclk)" --ratio "$2" --level "$3" \
    --from "$(cat from.txt)" loop.txt > check.fig 2> check.err
awk '$1 == "lock_error_ps" { e = $3 } $1 == "count_error" { c = $3 }
    END { printf "*ng_script\n.control\nset held = %d\n.endc\n", (e != "" && e < 10 && c == 0) }' check.fig > held.sp
