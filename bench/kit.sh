# Sourced by every script that reads the kit: the process kit is $PDK (default sky130A) under
# $PDK_ROOT. A kit that is not there stops the script with one line and exit 2, before it
# writes anything; so does a corner it has no models for (kit_corner).
PDK=${PDK:-sky130A}
KIT=${PDK_ROOT:-}/$PDK
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$KIT/libs.tech/magic/$PDK.magicrc" ]; then
    echo "ERROR $(basename $0): no kit '$PDK' under PDK_ROOT=${PDK_ROOT:-(unset)}" >&2; exit 2
fi
MAGICRC=$KIT/libs.tech/magic/$PDK.magicrc
SPICELIB=$KIT/libs.tech/combined/sky130.lib.spice
NETGEN_SETUP=$KIT/libs.tech/netgen/${PDK}_setup.tcl
KLAYOUT_DRC=$KIT/libs.tech/klayout/drc/${PDK}_mr.drc
KIT_HD=$KIT/libs.ref/sky130_fd_sc_hd
# kit_corner CORNER KNOWN...: stop unless CORNER is one of the corners this script knows
kit_corner() {
    local c=$1; shift
    [[ " $* " == *" $c "* ]] && [ -n "$c" ] && return 0
    echo "ERROR $(basename $0): no models for corner '$c' (known: $*)" >&2; exit 2
}
