# model_agreement: the loop model on the tables measured beside this run (tables/tables.txt), closed as the
# loop run was, with its first comparison at the transistors' first error, against the transistors'
# comparisons in loop.txt; the ring's frequency at the preset comes from this run's refine windows
# usage: sh agree.sh ROOT MEAS LEVEL FROM BAND WORD RATIO, in the run folder
root=$1 meas=$2 level=$3 from=$4 band=$5 word=$6 ratio=$7
step="$root/build/model/iliq-step"
[ -x "$step" ] || { echo "$step is missing: run make" >&2; exit 1; }
[ -s tables/tables.txt ] || { echo "no tables in tables/" >&2; exit 1; }

"$meas" phase-trace --ref "v(xdut.ref)" --fb "v(xdut.fb)" --level "$level" --from "$from" loop.txt > trace.fig || exit 1
count=$(grep -c '^phase_error_ps_' trace.fig)
first=$(awk '$1 == "phase_error_ps_0" { print $3 }' trace.fig)
[ -n "$first" ] && [ "$count" -ge 3 ] || { echo "too few comparisons in loop.txt" >&2; exit 1; }

# the ring at the preset word, from the refine windows that bracket it (vprop at rest)
ring=$(awk -v word="$word" -f "$root/benches/loop/windows.awk" -f "$root/benches/loop/ring_at.awk" refine.freq) || { echo "no ring frequency at the preset from refine.freq" >&2; exit 1; }

"$step" --tables tables/tables.txt --ratio "$ratio" --band "$band" --word "$word" --error-ps "$first" \
    --cycles "$count" --ring-ghz "$ring" > model_step.txt || exit 1
echo "phase-step response at the close (ps), transistors then model:" >&2
awk '{ printf "%s ", $3 } END { print "" }' trace.fig >&2
tr '\n' ' ' < model_step.txt >&2; echo >&2
"$meas" step-compare --ref "v(xdut.ref)" --fb "v(xdut.fb)" --level "$level" --from "$from" --model model_step.txt loop.txt
