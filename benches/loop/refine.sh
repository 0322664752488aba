# in-run step of the preset sweep: the band whose mid word lies nearest the target from sweep.txt, a first
# guess at the word, and the ngspice commands (refine.sp) that hold the guess until 45 ns and then run the
# windows guess - 48, guess and guess + 48 to 52.5 ns; the band and guess go to refine.pick
# usage: sh refine.sh ROOT TARGET_GHZ MEAS LEVEL VDD, in the run folder
root=$1 target=$2 meas=$3 half=$4 vdd=$5
. "$root/benches/loop/levels.sh"
fail() {
    echo "refine.sh: $1" >&2
    printf '*ng_script\n.control\necho "refine.sh: error, %s"\nquit\n.endc\n' "$1" > refine.sp
    exit 1
}

index=0
for band in 7 6 5 4 3 2 1 0; do
    from=$(awk -v i="$index" 'BEGIN { print (i * 2.5 + 1.0) * 1e-9 }')
    to=$(awk -v i="$index" 'BEGIN { print (i * 2.5 + 2.45) * 1e-9 }')
    f=$("$meas" freq --column "v(ck0)" --level "$half" --from "$from" --to "$to" sweep.txt | awk '$1 == "freq_ghz" { print $3 }')
    [ -n "$f" ] || fail "no frequency in the window of band $band"
    echo "$band:512 $f"
    index=$((index + 1))
done > sweep.freq
band=$(awk -v t="$target" '
    { split($1, a, ":"); d = $2 > t ? $2 - t : t - $2; if (NR == 1 || d < best) { best = d; pick = a[1] } }
    END { print pick }' sweep.freq)
# a band spans about 17% of its frequency over the 1024 codes
guess=$(awk -v t="$target" -v b="$band" '
    { split($1, a, ":"); if (a[1] == b) f = $2 }
    END { w = 512 + (t - f) / (f * 0.17 / 1024); if (w < 48) w = 48; if (w > 975) w = 975; printf "%d\n", w }' sweep.freq)
echo "$band $guess" > refine.pick

{
    echo "*ng_script"
    echo ".control"
    level_alters "$band" "$guess"
    for window in "45:$((guess - 48))" "47.5:$guess" "50:$((guess + 48))"; do
        echo "delete all"
        echo "stop when time > ${window%:*}n"
        echo "resume"
        level_alters "$band" "${window#*:}"
    done
    echo "delete all"
    echo "stop when time > 52.5n"
    echo "resume"
    echo ".endc"
} > refine.sp
