#!/bin/bash
# The suite's one judge: holds a table of measured figures to its limits and prints the PASS/FAIL
# lines. Every check that holds a figure to a limit measures, writes what it measured as a table,
# and hands that table here; nothing else in the suite prints a gate's verdict.
#   TABLE: tab-separated, a header naming the columns, then one row per measured item; the first
#   column is the verdict's subject (a cell, a gate, a block), several rows may share it, the
#   other columns are figures or context (a period, a cycle, an array) printed with a failure.
#   RULE (one argument each):  COL<=LIMIT  COL>=LIMIT  COL<LIMIT  COL>LIMIT  COL==LIMIT
#     LIMIT is a number, or another column of the same row (its value must be a number too);
#     COL~REF:TOL  holds |COL - REF| <= TOL * |REF| (REF a column, TOL a number).
# One line per subject, the subjects of -s first (each must have a row), then the others in table
# order: PASS when every row meets every rule, with the worst value of each rule (the greatest
# under <= and <, the least under >= and >, the largest relative error under ~) and where it is,
# a rule of == only as met;
# else FAIL naming the first three rows that miss. Never a pass or a zero on what is not a
# measurement: a missing or empty table, one with a header and no rows, a missing column, a line
# with another number of fields than the header, a subject of -s without a row, and any judged
# value that is not a finite number ('-', 'nan', '-nan', 'inf', empty) are FAILs that name it.
# With JUDGE_REC set (tests/check.sh sets it per check) a copy of the table and the arguments are
# kept there, and tests/garbled.sh runs every gate again on the table removed, emptied, garbled.
# Usage: tests/judge.sh CHECK TABLE [-s "SUBJECT..."] RULE...   (exits 0 once it has judged)
usage() { echo "FAIL ${1:-judge}: tests/judge.sh CHECK TABLE [-s \"SUBJECT...\"] RULE... ($2)"; exit 2; }
[ $# -ge 2 ] || usage "" "too few arguments"
check=$1 table=$2; shift 2
subjects=
if [ "${1:-}" = -s ]; then subjects=$(tr "\n\t" "  " <<< "$2"); shift 2; fi
[ $# -ge 1 ] || usage "$check" "no rule"
if [ -n "${JUDGE_REC:-}" ]; then
    mkdir -p "$JUDGE_REC"; n=$(ls "$JUDGE_REC" | grep -c '\.args$'); k=$(printf '%03d' $((n + 1)))
    { printf '%s\n' "$check" "$table" -s "$subjects" "$@"; } > "$JUDGE_REC/$k.args"
    [ -f "$table" ] && cp "$table" "$JUDGE_REC/$k.tsv"
fi
what=missing
if [ -f "$table" ]; then what=empty; [ -s "$table" ] && what=; fi
printf '%s\n' "$@" | LC_ALL=C awk -F'\t' -v check="$check" -v table="$table" -v subjects="$subjects" -v what="$what" '
function isnum(v) { return v ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ && v + 0 < 1e300 && v + 0 > -1e300 }
function ctx(r,   i, s) { for (i = 2; i <= nh; i++) if (!(i in judged)) s = s " " head[i] "=" cell[r, i]; return s == "" ? "" : " at" s }
function fail_all(msg,   i) { if (ns) for (i = 1; i <= ns; i++) print "FAIL " check " " want[i] ": " msg
                              else print "FAIL " check ": " msg; bad = 1 }
# the rules, from standard input
FNR == NR { if ($0 == "") next; nr++; rule[nr] = $0
    if (match($0, /^[A-Za-z_][A-Za-z0-9_]*~[A-Za-z_][A-Za-z0-9_]*:/)) {
        op[nr] = "~"; split(substr($0, 1, RLENGTH - 1), p, "~"); col[nr] = p[1]; lim[nr] = p[2]; tol[nr] = substr($0, RLENGTH + 1)
        if (!isnum(tol[nr])) badrule = badrule " \"" $0 "\" (tolerance not a number)"
    } else if (match($0, /^[A-Za-z_][A-Za-z0-9_]*(<=|>=|==|<|>)/)) {
        o = substr($0, 1, RLENGTH); c = o; sub(/(<=|>=|==|<|>)$/, "", c); op[nr] = substr(o, length(c) + 1)
        col[nr] = c; lim[nr] = substr($0, RLENGTH + 1)
        if (lim[nr] == "") badrule = badrule " \"" $0 "\" (no limit)"
    } else badrule = badrule " \"" $0 "\" (not COL OP LIMIT or COL~REF:TOL)"
    next }
{ lines[++nl] = $0 }
END {
    ns = split(subjects, want, " ")
    if (badrule != "") { fail_all("rule" badrule); exit }
    if (what == "missing") { fail_all(table " missing: nothing was measured"); exit }
    if (what == "empty") { fail_all(table " is empty (no header, no rows)"); exit }
    nh = split(lines[1], head, "\t")
    for (i = 1; i <= nh; i++) hidx[head[i]] = i
    miss = ""
    for (r = 1; r <= nr; r++) {
        if (!(col[r] in hidx)) miss = miss " " col[r]
        if (op[r] == "~" || !isnum(lim[r])) { if (!(lim[r] in hidx)) miss = miss " " lim[r]; else judged[hidx[lim[r]]] = 1 }
        if (col[r] in hidx) judged[hidx[col[r]]] = 1
    }
    if (miss != "") { fail_all(table " has no column" miss " (header: " lines[1] ")"); exit }
    if (nl < 2) { fail_all(table " has a header and no rows: nothing was measured"); exit }
    for (l = 2; l <= nl; l++) {
        nf = split(lines[l], f, "\t"); s = f[1]
        if (s == "") { print "FAIL " check ": " table " line " l " has no subject: \"" lines[l] "\""; continue }
        if (!(s in rows)) { seen[++nseen] = s }
        rows[s]++; k = rows[s]; row[s, k] = l
        for (i = 1; i <= nh; i++) cell[l, i] = f[i]
        if (nf != nh) linebad[s] = linebad[s] " line " l " has " nf " fields, the header " nh ";"
    }
    # the order: -s first, then the rest as met
    for (i = 1; i <= ns; i++) { out[++no] = want[i]; isw[want[i]] = 1 }
    for (i = 1; i <= nseen; i++) if (!(seen[i] in isw)) out[++no] = seen[i]
    for (o = 1; o <= no; o++) {
        s = out[o]
        if (!(s in rows)) { print "FAIL " check " " s ": no row in " table; continue }
        msg = ""; nbad = 0; good = ""
        if (s in linebad) { msg = linebad[s]; nbad++ }
        for (r = 1; r <= nr; r++) {
            ci = hidx[col[r]]; ref = (op[r] == "~" || !isnum(lim[r])) ? hidx[lim[r]] : 0
            worst = ""; wl = 0
            for (k = 1; k <= rows[s]; k++) {
                l = row[s, k]; v = cell[l, ci]; L = ref ? cell[l, ref] : lim[r]
                if (!isnum(v)) { nbad++; if (nbad <= 3) msg = msg " " col[r] " is \"" v "\", not a number" ctx(l) ";"; continue }
                if (!isnum(L)) { nbad++; if (nbad <= 3) msg = msg " " lim[r] " is \"" L "\", not a number" ctx(l) ";"; continue }
                v += 0; L += 0
                if (op[r] == "~") { e = (L == 0) ? (v == 0 ? 0 : 1e300) : (v - L) / L; if (e < 0) e = -e
                                    ok = e <= tol[r] + 0; key = e }
                else { ok = (op[r] == "<=") ? v <= L : (op[r] == ">=") ? v >= L : (op[r] == "<") ? v < L : (op[r] == ">") ? v > L : v == L
                       key = (op[r] ~ /</) ? v : (op[r] ~ />/) ? -v : (v == L ? 0 : 1) }
                if (!ok) { nbad++; if (nbad <= 3) msg = msg " " (op[r] == "~" ? col[r] " " cell[l, ci] " off " ref_name(r) " " cell[l, ref] " by " sprintf("%.3g", e) " > " tol[r] \
                                                   : col[r] " " cell[l, ci] " " neg(op[r]) " " (ref ? lim[r] " " cell[l, ref] : lim[r])) ctx(l) ";"; continue }
                if (worst == "" || key > wk) { worst = l; wk = key; wv = (op[r] == "~") ? sprintf("%.3g", e) : cell[l, ci] }
            }
            if (worst != "") good = good (good == "" ? "" : ";") " " (op[r] == "~" ? col[r] " within " tol[r] " of " lim[r] ", worst " wv ctx(worst) \
                                    : op[r] == "==" ? col[r] " == " lim[r] : col[r] " " (op[r] ~ /</ ? "max " : "min ") wv " " op[r] " " lim[r] ctx(worst))
        }
        if (nbad) print "FAIL " check " " s ":" msg (nbad > 3 ? " (" nbad " misses in " rows[s] " rows)" : "")
        else print "PASS " check " " s ":" good " (" rows[s] " row" (rows[s] > 1 ? "s" : "") ")"
    }
}
function neg(o) { return o == "<=" ? ">" : o == ">=" ? "<" : o == "<" ? ">=" : o == ">" ? "<=" : "!=" }
function ref_name(r) { return lim[r] }' - "$([ -z "$what" ] && echo "$table" || echo /dev/null)" 2>&1 | sed 's/^awk: /FAIL '"$check"': awk: /'
exit 0
