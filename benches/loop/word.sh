# in-run step of the preset sweep after the three refine windows: their frequencies (refine.freq), the word
# for the target between them, and the ngspice commands (word.sp) that hold that word to the deck's end, so
# that a fourth window reads the ring at the word itself; the word goes to word.pick
# usage: sh word.sh ROOT TARGET_GHZ MEAS LEVEL VDD, in the run folder
root=$1 target=$2 meas=$3 half=$4 vdd=$5
. "$root/benches/loop/levels.sh"
fail() {
    echo "word.sh: $1" >&2
    printf '*ng_script\n.control\necho "word.sh: error, %s"\nquit\n.endc\n' "$1" > word.sp
    exit 1
}

read -r band guess < refine.pick || fail "no refine.pick"
for window in "45:$((guess - 48))" "47.5:$guess" "50:$((guess + 48))"; do
    from=$(awk -v t="${window%:*}" 'BEGIN { print (t + 1.0) * 1e-9 }')
    to=$(awk -v t="${window%:*}" 'BEGIN { print (t + 2.45) * 1e-9 }')
    f=$("$meas" freq --column "v(ck0)" --level "$half" --from "$from" --to "$to" preset.txt | awk '$1 == "freq_ghz" { print $3 }')
    [ -n "$f" ] || fail "no frequency in the window at ${window%:*} ns"
    echo "$band:${window#*:} $f"
done > refine.freq
word=$(awk -v target="$target" -f "$root/benches/loop/windows.awk" -f "$root/benches/loop/word.awk" refine.freq) || fail "no word for $target GHz"
echo "$word" > word.pick

{
    echo "*ng_script"
    echo ".control"
    level_alters "$band" "$word"
    echo "delete all"
    echo "resume"
    echo ".endc"
} > word.sp
