# sourced by every bench script, from the project root

root=$(pwd)
: "${SIGNOFF_DIR:?run under signoff}"
: "${SIGNOFF_HEADER:?run under signoff}"
: "${SIGNOFF_NETLIST:?run under signoff}"
meas="$root/build/meas/iliq-meas"

setup_run() {
    cd "$SIGNOFF_DIR" || exit 1
    printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' \
        "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
    kit_cells INVx1_ASAP7_75t_R > kit.sp
}

# kit cells from the kit's own netlist, with device lines renamed for the osdi model
kit_cells() {
    awk -v want=" $* " '/^\* Design:/{p=index(want, " " $3 " ")} p' \
        "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp" |
        sed -E 's/^M([0-9A-Za-z_]+) /NM\1 /; s/ W=[^ ]+//'
}

# run one deck and fail on anything that is not a clean finish. Decks run at a lower priority than the
# loop bench's own, which sets ILIQ_SPICE_NICE=0, so that under signoff's load its chain of settle, preset
# and closed loop, the longest in CI, keeps a core while the short benches share the rest
run_spice() {
    deck=$1
    log=${deck%.*}.log
    start=$(date +%s)
    # ngspice alone in a subshell, whose times then count it and nothing else; the bench shell's own
    # times would also take in a background job reaped meanwhile, such as the loop bench's tables
    rm -f .cpu_deck
    (
        nice -n "${ILIQ_SPICE_NICE:-10}" ngspice -b "$deck" > "$log" 2>&1
        status=$?
        times > .cpu_deck
        exit $status
    )
    status=$?
    cpu=$(awk 'FNR == 2 {
            split($1, user, /[ms]/); split($2, kernel, /[ms]/)
            printf "%.0f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
        }' .cpu_deck 2>/dev/null)
    [ -n "$cpu" ] || cpu=unknown
    echo "$deck: $(( $(date +%s) - start )) s, processor $cpu s" >&2
    if [ $status -ne 0 ]; then
        echo "ngspice exited $status on $deck" >&2; tail -20 "$log" >&2; exit 1
    fi
    bad='(^|[^A-Za-z_])(error|aborted|failed)([^A-Za-z_=]|$)|timestep too small|iteration limit'
    if grep -Eiq "$bad" "$log"; then
        echo "ngspice reported a failure on $deck" >&2
        grep -Ei "$bad" "$log" | head -10 >&2
        exit 1
    fi
}
