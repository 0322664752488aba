# the placement as ngspice commands: place.sp moves the 5 ps train for the placed edge and sets the pauses,
# restore.sp gives the 25 ps train after it; from.txt holds the release, after which comparisons count
# usage: sh place.sh ROOT ERROR_PS LEVEL CAP VDD, in the run folder
root=$1 error=$2 level=$3 cap=$4 vdd=$5
if ! awk -f "$root/benches/loop/place.awk" -v error="$error" -v level="$level" place.txt > place.fig; then
    rm -f place.fig
    printf '*ng_script\n.control\necho "place.sh: error, no placement"\nquit\n.endc\n' > place.sp
    exit 1
fi
read -r delay natural slow fast slack period release rise < place.fig
awk -v r="$rise" -v n="$cap" -v vdd="$vdd" 'BEGIN {
    printf "*ng_script\n.control\n"
    printf "alter @vref[pulse] = [ 0 %s %.6e 5p 5p 1.995n 4n ]\n", vdd, r - 4e-9 * int((r - 1e-9) / 4e-9)
    printf "let restore = %.6e\n", r + 3e-9
    printf "let check = %.6e\nlet last_check = %.6e\n.endc\n", r + 4e-9 * 19 + 2e-9, r + 4e-9 * (n - 1) + 2e-9
}' > place.sp
printf '*ng_script\n.control\nalter @vref[pulse] = [ 0 %s %s 25p 25p 1.975n 4n ]\n.endc\n' "$vdd" "$delay" > restore.sp
echo "$release" > from.txt
