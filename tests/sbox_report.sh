#!/bin/bash
# Assemble build/reports/sbox.md from what `make check` measured on the S-box: the netlist's cell
# count and area (from the committed LEF), the levelling line, the block flow report, the ngspice
# proof with its energy table, and the kit reference beside it. Copied to reports/ by `make reports`.
# Usage: tests/sbox_report.sh   (after make check)
net=block/sbox/present_sbox.v; r=build/reports; out=$r/sbox.md
for f in $r/present_sbox_block.md $r/sbox_spice_tt.md $r/sbox_spice_ss.md $r/sbox_kit.md \
         $r/present_sbox_sec_block.md $r/sbox_sec_spice_tt.md $r/sbox_spice_tt.tsv $r/sbox_kit.tsv; do
    [ -f $f ] || { echo "sbox_report: $f missing: run make check first"; exit 1; }
done
size() { awk '/^  SIZE/{print $2 * $4}' views/lef/$1.lef; }
{
    echo "# PRESENT S-box in hp12t: netlist, block, proof, energy"
    echo
    echo "Assembled by \`tests/sbox_report.sh\` (\`make reports\`) from the reports \`make check\` wrote on $(date -u +%F)."
    echo "Netlist \`$net\`, truth table \`tests/cases/present_sbox.txt\`."
    echo
    echo '```'
    tests/sbox.sh
    echo '```'
    echo
    echo "## Cells in the netlist (before taps and fillers)"
    echo
    echo "| cell | count | area each (µm²) | area (µm²) |"
    echo "|---|---|---|---|"
    grep -o '^ *hp12t__[a-z0-9_]*' $net | sort | uniq -c | while read -r n c; do
        a=$(size $c); echo "| \`$c\` | $n | $a | $(awk -v n=$n -v a=$a 'BEGIN{printf "%.2f", n*a}') |"
    done
    grep -o '^ *hp12t__[a-z0-9_]*' $net | sort | uniq -c | while read -r n c; do echo "$n $(size $c)"; done \
        | awk '{n+=$1; a+=$1*$2} END{printf "| total | %d | | %.2f |\n", n, a}'
    echo
    sed 's/^# /## /' $r/present_sbox_block.md
    echo
    sed 's/^# /## /' $r/sbox_spice_tt.md
    echo
    sed 's/^# /## /' $r/sbox_spice_ss.md
    echo
    sed 's/^# /## /' $r/sbox_kit.md
    echo
    echo "## Beside the kit at 1 MHz (issue 20)"
    echo
    echo "Energy per evaluation at T = 1000 ns, tt, mean over inputs 0..F (fJ): the hp12t S-box from every supply"
    echo "(the tables above), the kit S-box from its cells' VPWR; neither counts what drives its inputs"
    echo "(ideal sources here, the kit's input inverters on their own supply), both load each output by 5 fF."
    echo "Gated in \`make check\` (\`tests/sbox_kit.sh\`: hp12t <= 3 x kit)."
    echo
    echo "| hp12t PC | hp12t VPWR | hp12t total | kit | ratio | kit with its input drivers | ratio |"
    echo "|---|---|---|---|---|---|---|"
    paste <(awk -F'\t' '$1 == 1000 {print $2, $4, $5}' $r/sbox_spice_tt.tsv) <(awk -F'\t' '$1 == 1000 {print $2, $3}' $r/sbox_kit.tsv) \
        | awk '{printf "| %s | %s | %s | %s | %.2f | %.2f | %.2f |\n", $1, $2, $3, $4, $3 / $4, $4 + $5, $3 / ($4 + $5)}'
    echo
    echo "    $(tests/sbox_kit.sh)"
    echo
    echo "## The same S-box from the leak-resistant _sec gates"
    echo
    echo "\`build/sbox/present_sbox_sec.v\`, made from \`$net\` by \`block/sbox/sec.sed\`: every 2N-2N2P"
    echo "gate on PC_k replaced by its \`_sec\` variant with DC_k (entry and exit cells as they are)."
    echo
    sed 's/^# /### /' $r/present_sbox_sec_block.md
    echo
    sed 's/^# /### /' $r/sbox_sec_spice_tt.md
} > $out
echo "wrote $out"
