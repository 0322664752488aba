# model: the blocks' tables at this corner, then the loop model on them
. benches/model/tables.sh

figures="$root/build/model/iliq-figures"
[ -x "$figures" ] || { echo "$figures is missing: run make" >&2; exit 1; }

echo "figures from the loop model on tables.txt, measured above at corner $SIGNOFF_CORNER" >&2
"$figures" --tables tables.txt --phases 16 --band-move-checked "$checked" > figures.txt
status=$?
cat figures.txt
[ $status -eq 0 ] || { echo "the loop model stopped with status $status" >&2; exit 1; }
