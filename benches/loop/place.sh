# the second close's placement as ngspice commands in place.sp: the reference train's new delay and the
# first and last pauses of the settling run; from.txt holds the time after which comparisons count
# usage: sh place.sh ROOT ERROR_PS LEVEL N CAP VDD, in the run folder
root=$1 error=$2 level=$3 n=$4 cap=$5 vdd=$6
if ! awk -f "$root/benches/loop/place.awk" -v error="$error" -v level="$level" -v n="$n" place.txt > place.fig; then
    rm -f place.fig
    printf '*ng_script\n.control\necho "place.sh: error, no placement"\nquit\n.endc\n' > place.sp
    exit 1
fi
read -r shift close first reached margin period < place.fig
awk -v s="$shift" -v c="$close" -v n="$cap" -v vdd="$vdd" 'BEGIN {
    from = c + 1e-9
    m = int((from - 1e-9 - s) / 4e-9) + 1
    first = 1e-9 + s + 4e-9 * (m + 10) + 2e-9
    last = first
    while (last + 4e-9 <= c + 4e-9 * n) last += 4e-9
    printf "*ng_script\n.control\n"
    printf "alter @vref[pulse] = [ 0 %s %.6e 25p 25p 1.975n 4n ]\n", vdd, 1e-9 + s
    printf "let check = %.6e\nlet last_check = %.6e\n.endc\n", first, last
    printf "%.6e\n", from > "from.txt"
}' > place.sp
