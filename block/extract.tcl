# Magic batch: extract a merged block GDS for LVS. Environment: GDS, TOP, OUT (spice file).
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
quit -noprompt
