#!/bin/sh
# from the project root: each patch here removes one rule from a copy of the logic, and the
# logic bench built against that copy must fail the case named on the patch's Case line

root=$(pwd)
work=$root/build/logic-removals
rm -rf "$work"
mkdir -p "$work"

removals=0
caught=0
missed=0
broken=0
for patch in "$root"/tests/cases/logic-removals/*.patch; do
    name=$(basename "$patch" .patch)
    expected=$(sed -n 's/^Case: //p' "$patch" | tr ',' ' ')
    copy=$work/$name
    removals=$((removals + 1))

    mkdir -p "$copy"
    cp -r "$root/rtl" "$copy/rtl"
    if [ -z "$expected" ] || ! (cd "$copy" && patch -p1 -s < "$patch") ||
        ! make -C "$root/tb/logic" build="$copy/logic" rtl="$copy/rtl" > "$copy/make.log" 2>&1; then
        echo "removal $name: FAIL did not apply or build" >&2
        broken=$((broken + 1))
        continue
    fi

    "$copy/logic/logic_bench" > "$copy/bench.out" 2> "$copy/bench.log"
    status=$?
    if [ "$status" -gt 1 ]; then
        echo "removal $name: FAIL bench stopped with status $status" >&2
        broken=$((broken + 1))
        continue
    fi

    failed=$(sed -n 's/^case \([a-z0-9_]*\): FAIL.*/\1/p' "$copy/bench.log" | tr '\n' ' ')
    hit=""
    for case in $expected; do
        for miss in $failed; do
            [ "$case" = "$miss" ] && hit="$hit $case"
        done
    done
    if [ -n "$hit" ]; then
        caught=$((caught + 1))
        echo "removal $name: caught by$hit; failed: $failed" >&2
    else
        missed=$((missed + 1))
        echo "removal $name: missed, expected $expected; failed: ${failed:-none}" >&2
    fi
done

echo "removals = $removals"
echo "caught = $caught"
echo "missed = $missed"
echo "broken = $broken"
[ "$missed" -eq 0 ] && [ "$broken" -eq 0 ]
