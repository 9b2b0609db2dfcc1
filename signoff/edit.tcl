# Apply Tcl edits to one cell of a copied .mag folder and save it there (damage suite, gates).
# Env: BRACT_MAG (the copy), BRACT_TOP (cell), BRACT_EDIT (file of Magic commands, internal units).
# Prints `EDIT_DONE <cell>`.
source [file join [file dirname [info script]] common.tcl]
set magdir [file normalize [bract_env BRACT_MAG]]
set top [bract_env BRACT_TOP]
set edit [bract_env BRACT_EDIT]
bract_magpath $magdir
if {![file exists [file join $magdir $top.mag]]} {
    cellname create $top
}
load $top
units internal
set f [open $edit]
set cmds [read $f]
close $f
foreach line [split $cmds "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    puts "EDIT $line"
    if {[catch {eval $line} err]} { bract_die "edit `$line` failed: $err" }
}
cd $magdir
save $top
puts "EDIT_DONE $top"
quit -noprompt
