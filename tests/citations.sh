#!/bin/bash
# Every file the docs and views cite is there: each path under reports/, views/, tests/, bench/,
# block/, tcl/, cells/ or tech/ named in README.md, tests/gates.md, the reports and the Verilog
# and Liberty views (paths under build/ and paths with a pattern, <cell> or *, are left out; the
# sign-off report is left out: it quotes verdicts, which may name what is missing).
# Usage: tests/citations.sh [FILE...] -> one PASS/FAIL line per citing file ("citations <file>")
d=build/citations; mkdir -p $d; t=$d/citations.tsv
files=${*:-$(ls README.md tests/gates.md reports/*.md views/hp12t.v views/lib/*.lib | grep -v signoff)}
printf 'file\tcited\tmissing\n' > $t
for f in $files; do
    cited=$(grep -ohP '(?<![\w/.-])(reports|views|tests|bench|block|tcl|cells|tech)/(?>[\w./-]*)(?<=\w)(?![<*{])' $f | sort -u)
    miss=$(for p in $cited; do [ -e "$p" ] || echo $p; done)
    printf '%s\t%s\t%s\n' $f $(grep -c . <<< "$cited") $(grep -c . <<< "$miss") >> $t
    [ -n "$miss" ] && echo "$f cites what is not there: $(echo $miss)"
done
tests/judge.sh citations $t -s "$(echo $files)" 'missing==0'
