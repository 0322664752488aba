# logic: the self-checking bench around the loop model, and the reset test in icarus
set -e
: "${SIGNOFF_DIR:?run under signoff}"
[ -x build/logic/logic_bench ] || { echo "build/logic/logic_bench is missing: run make" >&2; exit 1; }
OUT=$SIGNOFF_DIR sh tb/logic/run.sh
OUT=$SIGNOFF_DIR sh tb/reset/run.sh
