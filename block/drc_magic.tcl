# Magic batch: drc(full) on a merged block GDS. Environment: GDS, TOP.
# Prints "magic_drc TOP N" and one line per rule that fired ("why N").
gds read $::env(GDS)
load $::env(TOP)
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
    incr n [llength $boxes]
    puts "why [llength $boxes] $why"
}
puts "magic_drc $::env(TOP) $n"
quit -noprompt
