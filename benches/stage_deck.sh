# stage_deck: the stage as one deck for the benches that signoff runs as commands (cal.sh,
# trim_range.sh). Sourced, not run. Prints the title, the sign-off header and netlist (which hold
# every cell, the core extracted once a configuration gives its layout), ip/stage.spice without
# its own includes of the cells, the estimated wire loads, and benches/fixture.spice.
# ip/core_wires.spice estimates the wiring of the core's schematic: it is read in only where the
# netlist holds that schematic (instance xsamp inside .subckt core); an extracted core (flat, with
# nets such as xsamp_a1) carries its own wiring. A netlist with neither is an error.
# Usage: stage_deck TITLE ROOT
stage_deck() {
    local title=$1 root=$2 kind wires
    kind=$(awk 'tolower($1) == ".subckt" && tolower($2) == "core" { inside = 1; next }
                inside && tolower($1) ~ /^\.ends/ { inside = 0 }
                inside && tolower($1) == "xsamp" { s = 1 }
                inside && tolower($0) ~ /(^| )xsamp_a1( |$)/ { e = 1 }
                END { if (s && !e) print "schematic"; else if (e && !s) print "extracted" }' "$SIGNOFF_NETLIST")
    case $kind in
        schematic) wires=$root/ip/core_wires.spice ;;
        extracted) wires=/dev/null ;;
        *) echo "stage_deck: error: no schematic or extracted core in $SIGNOFF_NETLIST" >&2; return 1 ;;
    esac
    echo "$title"
    echo "* core: $kind"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e "/^\.include wires\.spice/{r $root/ip/wires.spice" -e "d}" \
        -e "/^\.include core_wires\.spice/{r $wires" -e "d}" -e "/^\.include/d" "$root/ip/stage.spice"
    cat "$root/benches/fixture.spice"
}
