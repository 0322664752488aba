# logic-side levels of the code lines, shared by the loop decks and the preset's in-run script; needs vdd
# band b has 7-b ones in its thermometer code; the logic side carries complements
code_ports="band_n6 band_n5 band_n4 band_n3 band_n2 band_n1 band_n0 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0"
band_level() { [ "$2" -lt $((7 - $1)) ] && echo 0 || echo "$vdd"; }
code_level() { [ $(( ($1 >> $2) & 1 )) -eq 1 ] && echo 0 || echo "$vdd"; }
port_level() {
    bit=${3#*_n}
    case $3 in
        band*) band_level "$1" "$bit" ;;
        dac*) code_level "$2" "$bit" ;;
    esac
}

# ngspice commands that move every code-line source to a band and word
level_alters() {
    for port in $code_ports; do
        echo "alter v$port dc = $(port_level "$1" "$2" "$port")"
    done
}
