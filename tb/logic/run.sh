#!/bin/sh
# from the project root

root=$(pwd)
build=$root/build/logic
mkdir -p "$build"

if ! make -C tb/logic > "${OUT:-$build}/make.log" 2>&1; then
    cat "${OUT:-$build}/make.log" >&2
    echo "case build: FAIL logic bench did not build" >&2
    echo "failures = 1"
    echo "cases = 1"
    exit 1
fi

"$build/logic_bench" "$@"
status=$?
[ "$status" -le 1 ] || {
    echo "case run: FAIL logic bench stopped with status $status" >&2
    echo "failures = 1"
    echo "cases = 1"
}
exit "$status"
