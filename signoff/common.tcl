# Helpers shared by the sign-off Magic scripts (sourced; Magic's Tcl has no `clock`).

# Fail loudly: print a marker the caller greps for, then quit.
proc bract_die {msg} {
    puts "BRACT_ERROR $msg"
    quit -noprompt
}

# A required environment variable.
proc bract_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { bract_die "environment variable $name is not set" }
    return $::env($name)
}

# Put a folder of .mag files first on the search path, so kit cells of the same name never win.
proc bract_magpath {dir} {
    if {![file isdirectory $dir]} { bract_die "no folder $dir" }
    path search "[file normalize $dir] [path search]"
}

# Load CELL from the .mag search path; Magic would silently create an empty cell otherwise.
proc bract_load {dir cell} {
    set f [file join $dir $cell.mag]
    if {![file exists $f]} { bract_die "no layout $f" }
    load $cell
    if {[llength [cellname list childinst $cell]] == 0 && [bract_empty]} { bract_die "cell $cell is empty" }
}

# True when the current cell has no geometry at all.
proc bract_empty {} {
    select top cell
    set b [box values]
    return [expr {[llength $b] != 4 || [lindex $b 0] >= [lindex $b 2]}]
}

# The cell's placement box (FIXED_BBOX, internal units) as {x1 y1 x2 y2}.
proc bract_fixed_bbox {cell} {
    load $cell
    if {[catch {property FIXED_BBOX} p]} { set p {} }
    if {[llength $p] != 4} { bract_die "cell $cell has no FIXED_BBOX property" }
    return $p
}
