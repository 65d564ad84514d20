# Sourced by the benches: m NAME prints the value of ngspice measurement NAME from
# ngspice.log in the current folder ("name = value", or "name= value" for long names).
# A bench that reads many measurements calls mload once in the folder: m then answers from
# that table instead of reading the log again. stats DIGITS reads numbers, one a line, and
# prints min, max, mean (DIGITS decimals), NED = (max-min)/max and NSD = sigma/mean.
# mhz T prints the frequency in MHz of a period of T ns. calc EXPR prints an awk expression's
# value to 12 digits (a time for a deck).
m() {
    if [ -n "${M_LOADED:-}" ]; then echo "${M[${1,,}]:-}"; return; fi
    awk -v k="$1" '{ i = index($0, "="); if (!i) next; n = substr($0, 1, i - 1); gsub(/ /, "", n)
        if (tolower(n) == tolower(k)) { split(substr($0, i + 1), q, " "); print q[1]; exit } }' ngspice.log
}
mload() {
    unset M; declare -gA M; M_LOADED=1; local k v
    while read -r k v; do M[$k]=$v; done < <(awk '{ i = index($0, "="); if (!i) next; n = substr($0, 1, i - 1); gsub(/ /, "", n)
        split(substr($0, i + 1), q, " "); if (q[1] != "" && !(tolower(n) in s)) { s[tolower(n)] = 1; print tolower(n), q[1] } }' ngspice.log)
}
stats() {
    awk -v d=$1 '{s+=$1; q+=$1*$1; if(NR==1||$1<mn)mn=$1; if(NR==1||$1>mx)mx=$1} END{if(!NR) exit 1; m=s/NR; v=q/NR-m*m; if(v<0)v=0
        f="%." d "f"; printf f " " f " " f " %.4f %.4f\n", mn, mx, m, (mx-mn)/mx, sqrt(v)/m}'
}
mhz() { awk -v T=$1 'BEGIN{printf "%g", 1000/T}'; }
calc() { awk "BEGIN{printf \"%.12g\", $1}"; }
