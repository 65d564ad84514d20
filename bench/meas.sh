# Sourced by the benches: m NAME prints the value of ngspice measurement NAME from
# ngspice.log in the current folder ("name = value", or "name= value" for long names).
m() {
    awk -v k="$1" '{ i = index($0, "="); if (!i) next; n = substr($0, 1, i - 1); gsub(/ /, "", n)
        if (tolower(n) == tolower(k)) { split(substr($0, i + 1), q, " "); print q[1]; exit } }' ngspice.log
}
