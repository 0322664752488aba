# the placement as ngspice commands in place.sp: the reference train's new delay and the first and last
# pauses of the settling run; from.txt holds the release, after which comparisons count
# usage: sh place.sh ROOT ERROR_PS LEVEL CAP VDD, in the run folder
root=$1 error=$2 level=$3 cap=$4 vdd=$5
if ! awk -f "$root/benches/loop/place.awk" -v error="$error" -v level="$level" place.txt > place.fig; then
    rm -f place.fig
    printf '*ng_script\n.control\necho "place.sh: error, no placement"\nquit\n.endc\n' > place.sp
    exit 1
fi
read -r delay natural reference slack period release rise < place.fig
awk -v d="$delay" -v r="$rise" -v n="$cap" -v vdd="$vdd" 'BEGIN {
    printf "*ng_script\n.control\n"
    printf "alter @vref[pulse] = [ 0 %s %.6e 5p 5p 1.995n 4n ]\n", vdd, d
    printf "let check = %.6e\nlet last_check = %.6e\n.endc\n", r + 4e-9 * 19 + 2e-9, r + 4e-9 * (n - 1) + 2e-9
}' > place.sp
echo "$release" > from.txt
