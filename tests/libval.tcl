# Print one Liberty table entry:
#   tclsh tests/libval.tcl LIB CELL PIN RELATED_PIN TABLE ROW COL [TIMING_TYPE]  (ROW, COL from 0)
# The first timing group of PIN with related_pin RELATED_PIN (and timing_type TIMING_TYPE,
# if given) that has TABLE is used. Exits 1 (a message on stderr) when there is no such entry or
# it is not a finite number.
lassign $argv lib cell pin rel table row col ttype
set f [open $lib]; set t [read $f]; close $f
set ob "\{"; set cb "\}"
set re_cell "cell \\($cell\\) \\$ob\(.*?\)\n    \\$cb"
set re_pin "pin \\($pin\\) \\$ob\(.*?\)\n        \\$cb"
set re_timing "timing \\(\\) \\$ob.*?\n            \\$cb"
set re_table "$table \\(\[a-z_\]+\\) \\$ob\\s*values \\((.*?)\\);"
if {![regexp $re_cell $t -> body]} { puts stderr "no cell $cell in $lib"; exit 1 }
if {![regexp $re_pin $body -> pbody]} { puts stderr "no pin $pin in $cell"; exit 1 }
foreach tg [regexp -all -inline $re_timing $pbody] {
    if {![string match "*related_pin : \"$rel\"*" $tg]} continue
    if {$ttype ne "" && ![string match "*timing_type : $ttype;*" $tg]} continue
    if {![regexp $re_table $tg -> vals]} continue
    set rows [regexp -all -inline {"[^"]*"} $vals]
    set v [string trim [lindex [split [string trim [lindex $rows $row] \"] ,] $col]]
    # no entry there (a row or column past the table) or one that is not a finite number
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
        puts stderr "no number at row $row, column $col of $table for $cell/$pin from $rel: '$v'"; exit 1
    }
    puts $v; exit 0
}
puts stderr "no $table for $cell/$pin from $rel"; exit 1
