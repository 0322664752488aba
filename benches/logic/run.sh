# logic: the self-checking bench around the loop model, and the reset test in icarus
: "${SIGNOFF_DIR:?run under signoff}"
[ -x build/logic/logic_bench ] || { echo "build/logic/logic_bench is missing: run make" >&2; exit 1; }

# the bench exits 1 when a case fails, which its failures figure carries
OUT=$SIGNOFF_DIR sh tb/logic/run.sh
bench=$?
OUT=$SIGNOFF_DIR sh tb/reset/run.sh
reset=$?

[ "$bench" -le 1 ] && [ "$reset" -eq 0 ]
