#!/bin/bash
# Tap continuity: in tap | inv_1 | tap the inverter's VPB must be VPWR and its VNB VGND,
# tied only through the tap cells (the inverter has no ties of its own).
. "$(dirname "$0")/../bench/kit.sh"   # PDK, KIT and the kit's files; stops if the kit is not there
d=$PWD/build/tapcont; rm -rf $d; mkdir -p $d
cp build/mag/hp12t__inv_1.mag build/mag/hp12t__tap_1.mag $d/
OUT=$d magic -dnull -noconsole -rcfile $MAGICRC \
    $PWD/tests/tap_continuity.tcl > $d/magic.log 2>&1
inst=$(sed ':a;N;$!ba;s/\n+ / /g' $d/tap_continuity.spice 2>/dev/null | grep -i '^X.* hp12t__inv_1$')
read -r _ a y gnd pwr vpb vnb _ <<< "$inst"
if [ -n "$inst" ] && [ "$vpb" = "$pwr" ] && [ "$vnb" = "$gnd" ] && [ "$pwr" != "$gnd" ]; then
    echo "PASS tap_continuity hp12t__tap_1 ties VPB=$vpb to VPWR and VNB=$vnb to VGND"
else
    echo "FAIL tap_continuity hp12t__tap_1: inverter instance '$inst' (want VPB=VPWR, VNB=VGND)"
fi
