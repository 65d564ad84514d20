#!/bin/bash
# Tap continuity: in tap | inv_1 | tap the inverter's VPB must be VPWR and its VNB VGND,
# tied only through the tap cells (the inverter has no ties of its own).
# The table tap_continuity.tsv in the run folder: 1 when the extracted inverter instance has VPB
# on its VPWR net, VNB on its VGND net, and VPWR and VGND apart; '-' when Magic wrote no instance.
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
d=$PWD/build/tapcont; rm -rf $d; mkdir -p $d
cp build/mag/hp12t__inv_1.mag build/mag/hp12t__tap_1.mag $d/
OUT=$d magic -dnull -noconsole -rcfile $MAGICRC \
    $PWD/tests/tap_continuity.tcl > $d/magic.log 2>&1
inst=$(sed ':a;N;$!ba;s/\n+ / /g' $d/tap_continuity.spice 2>/dev/null | grep -i '^X.* hp12t__inv_1$')
read -r _ a y gnd pwr vpb vnb _ <<< "$inst"
vp=- vn=- apart=-
if [ -n "$inst" ]; then
    is() { [ "$1" = "$2" ] && echo 1 || echo 0; }
    vp=$(is "$vpb" "$pwr"); vn=$(is "$vnb" "$gnd"); apart=$([ "$pwr" != "$gnd" ] && echo 1 || echo 0)
fi
printf 'cell\tvpb_vpwr\tvnb_vgnd\trails_apart\tinverter\nhp12t__tap_1\t%s\t%s\t%s\t%s\n' \
    $vp $vn $apart "${inst:-none in $d/tap_continuity.spice}" > $d/tap_continuity.tsv
tests/judge.sh tap_continuity $d/tap_continuity.tsv -s hp12t__tap_1 'vpb_vpwr==1' 'vnb_vgnd==1' 'rails_apart==1'
