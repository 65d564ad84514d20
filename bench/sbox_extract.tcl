# Magic batch: parasitic (C-only) extraction of the merged, routed S-box GDS for bench/sbox_spice.sh.
# Environment: GDS, TOP, OUT (spice file), VGND_XY and VPWR_XY ("x y" in um on a met1 followpin rail).
# The merged GDS has no power labels, so Magic would name the rails after some instance's pin;
# labelling the row-0 rails here gives the deck two fixed names (VGND, VPWR) and top-level ports.
gds read $::env(GDS)
load $::env(TOP)
select top cell
foreach {name xy} [list VGND $::env(VGND_XY) VPWR $::env(VPWR_XY)] {
    lassign $xy x y
    box ${x}um ${y}um ${x}um ${y}um
    label $name c met1
    select area label
    port make
}
select top cell
extract all
ext2spice default
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $::env(OUT)
quit -noprompt
