#!/bin/bash
# The verdicts the suite expects: for each result file make asks for, the ids (check and
# subject, as tests/summary.sh reads them from a PASS/FAIL line) that it must hold. A verdict
# that is missing is a FAIL ("not run"), so a check that stops half-way cannot pass on what it
# did say. The gates come from the Verilog models, the cells from the per-cell results.
# Usage: tests/expected.sh RESULT... -> lines "RESULT<TAB>ID"
V=views/hp12t.v
ad=$(awk '$1 == "module" && $2 ~ /^hp12t__ad/ {print $2}' $V)
sec=$(grep _sec_ <<< "$ad")
stages="$ad hp12t__s2d_1"                                        # PC-clocked stages
statics="hp12t__inv_1 hp12t__inv_2 hp12t__inv_4 hp12t__buf_1 hp12t__buf_2 hp12t__buf_4"
cells=$(for r; do [[ $r == *.lvs ]] && basename $r .lvs; done)
faults=$(sed -n '/^FAULTS="/,/"$/p' tests/faults.sh | tr -d '"' | sed 's/^FAULTS=//')
each() { local r=$1 pre=$2; shift 2; for s in $*; do printf '%s\t%s %s\n' "$r" "$pre" "$s"; done; }
for r; do
    n=$(basename $r)
    case $n in
        mix.drc_magic) each $r drc_magic mix ;;
        mix.drc_klayout) each $r drc_klayout mix ;;
        site.lef) each $r lef hp12t_site ;;
        *.drc_magic|*.drc_klayout|*.lvs|*.lef|*.pin_access|*.contention) each $r ${n##*.} ${n%.*} ;;
        flip_energy) each $r flip_energy hp12t__d2s_1 ;;
        kitxor) each $r kitxor $cells ;;
        mi_known) each $r mi_known bench/mi.py ;;
        cdl) each $r cdl views/hp12t.cdl ;;
        tap) each $r tap_continuity hp12t__tap_1 ;;
        static_*) c=${n#static_}; each $r static_$c logic hp12t__conb_1 hp12t__decap_6
                  [ $c = tt ] && each $r static_tt_specify $statics ;;
        phase_*) c=${n#phase_}; each $r phase_$c $stages hp12t__d2s_1; each $r residual_$c $stages
                 [ $c = tt ] && each $r trise_tt $ad ;;
        devcount|balance) each $r $n $(grep -xF "$cells" <<< "$ad") ;;
        energy_sec) each $r energy_sec $sec ;;
        pipeline) each $r pipeline tests/pipeline.v ;;
        coverage) each $r coverage $(awk '!/^#/ && NF {print $1}' tests/cases/spec_functions.txt) $ad ;;
        lib_*) each $r lib hp12t_${n#lib_}.lib ;;
        arc_*) c=${n#arc_}; each $r arc_${c%%_*} $stages $statics hp12t__d2s_1 ;;
        sta_*) each $r sta hp12t_${n#sta_}.lib ;;
        block|sbox_block|sbox_sec_block)
            top=$(case $n in block) echo ci_block;; sbox_block) echo present_sbox;; *) echo present_sbox_sec;; esac)
            for k in route sta drc_magic drc_klayout lvs; do each $r block_$k $top; done ;;
        faults) each $r fault $faults ;;
        sbox) each $r sbox_levels present_sbox; each $r sbox_model present_sbox ;;
        sbox_routed) each $r sbox_routed_model present_sbox ;;
        sbox_spice_*|kit_sbox) each $r $n present_sbox ;;
        sbox_vs_kit) each $r sbox_vs_kit present_sbox ;;
        suite) each $r suite $(awk '/^# planted:/ {print $3}' tests/suite_faults.sh) ;;
        badinput) each $r badinput $(awk '/^# entry:/ {print $3}' tests/badinput.sh) ;;
        garbled) each $r garbled $(awk -F'|' '/^## / {exit} /^\| `/ {g = $2; gsub(/[ `]/, "", g); print g}' tests/gates.md) ;;
        citations) each $r citations README.md tests/gates.md $(ls reports/*.md views/lib/*.lib | grep -v signoff) views/hp12t.v ;;
        *) printf '%s\t%s\n' $r "$n (tests/expected.sh knows no verdicts of this check)" ;;
    esac
done
