# The mixed abutment array: every library cell beside every other, and beside its own mirror.
# Env: BRACT_MAG (cell .mag folder), BRACT_TAP (tap cell), BRACT_CELLS (logic cells),
#      BRACT_FILLS (fill cells), BRACT_OUT (output folder), BRACT_NAME (array name),
#      BRACT_TAPDIST (tap_distance, um), BRACT_ROW (row height, um; gives the Magic unit).
# Library cells L = TAP, the logic cells and the fills. One row holds:
#   - every ordered pair (A, B) of L side by side, both unmirrored: an Euler circuit of the
#     complete directed graph on L with self-loops (in = out degree), from TAP back to TAP, so
#     each pair appears once and the row starts and ends with TAP;
#   - every cell C of L beside its own left-right mirror on both sides: C FN(C) C, so C's right
#     edge meets its mirrored right edge and C's left edge its mirrored left edge;
#   - a TAP wherever the next cell would end farther than tap_distance from the last TAP's left
#     edge; the cell before it is repeated after it (P | TAP | P | next), so no pair is lost.
# The second row is the first row's order reversed, mirrored about X (as arrays.tcl: sharing the
# VPWR rail), with its own TAPs; reversing keeps every ordered pair and varies the cells that
# face each other across the rail. Places by FIXED_BBOX, as arrays.tcl does.
# The script checks its own placement (abutting edges, instance orientations, every pair in each
# row, TAP gaps) and prints `ABUT_ROW`, `ABUT_PAIRS`, `ABUT_TAPS`, `ARRAY ...` and `ABUT_DONE`.
source [file join [file dirname [info script]] common.tcl]
set magdir [bract_env BRACT_MAG]
set out [file normalize [bract_env BRACT_OUT]]
set name [bract_env BRACT_NAME]
set tap [bract_env BRACT_TAP]
set cells [bract_env BRACT_CELLS]
set fills [bract_env BRACT_FILLS]
set tapdist_um [bract_env BRACT_TAPDIST]
set row_um [bract_env BRACT_ROW]
file mkdir $out
bract_magpath $magdir
units internal

set lib {}
foreach c [concat [list $tap] $cells $fills] {
    if {[lsearch -exact $lib $c] < 0} { lappend lib $c }
}
if {[llength $lib] < 2} { bract_die "fewer than two library cells: $lib" }

# Widths and the common row height, from each cell's FIXED_BBOX.
set row ""
foreach c $lib {
    bract_load $magdir $c
    lassign [bract_fixed_bbox $c] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} { bract_die "cell $c FIXED_BBOX does not start at 0 0: $x1 $y1" }
    set w($c) $x2
    if {$row eq ""} { set row $y2 } elseif {$row != $y2} { bract_die "cell $c height $y2 differs from $row" }
}
# Magic units per um from the row height, then tap_distance in Magic units.
set scale [expr {$row / double($row_um)}]
if {abs($scale - round($scale)) > 1e-6} { bract_die "row $row units is not a whole multiple of $row_um um" }
set tapdist [expr {int(floor($tapdist_um * $scale + 1e-6))}]
if {$w($tap) >= $tapdist} { bract_die "tap $tap is wider than tap_distance" }

# Euler circuit of the complete digraph with loops on lib (Hierholzer), from and to TAP.
proc euler {nodes start} {
    foreach v $nodes { set next($v) $nodes }
    set stack [list $start]
    set circuit {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $next($v)]} {
            lappend stack [lindex $next($v) 0]
            set next($v) [lrange $next($v) 1 end]
        } else {
            lappend circuit $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circuit]
}

# Items are {cell orient}: N or FN (mirrored left-right).
set items {}
foreach c [euler $lib $tap] { lappend items [list $c N] }
foreach c $lib {
    set i [lsearch -exact $items [list $c N]]
    set items [lreplace $items $i $i [list $c N] [list $c FN] [list $c N]]
}

# TAPs every <= tapdist: returns the row's items with TAPs inserted. The invariant: every cell
# ends within tapdist of the last TAP's left edge, so a TAP put after it starts within tapdist.
proc add_taps {items} {
    global w tap tapdist
    if {[lindex $items 0 0] ne $tap || [lindex $items end 0] ne $tap} { bract_die "row does not start and end with $tap" }
    set r [list [lindex $items 0]]
    set x $w($tap)
    set last 0
    foreach it [lrange $items 1 end] {
        set c [lindex $it 0]
        if {$c eq $tap} {
            lappend r $it; set last $x; incr x $w($c); continue
        }
        if {$x + $w($c) - $last > $tapdist} {
            set p [lindex $r end]
            if {[lindex $p 0] eq $tap} { bract_die "cell $c alone is wider than tap_distance" }
            lappend r [list $tap N] $p
            set last $x
            incr x [expr {$w($tap) + $w([lindex $p 0])}]
            if {$x + $w($c) - $last > $tapdist} { bract_die "[lindex $p 0] and $c do not fit between taps" }
        }
        lappend r $it
        incr x $w($c)
    }
    return $r
}

# Place one row; flip=1 mirrors it about X into the row above (sharing the rail at y = row).
# Magic orientations: N 0, FN h; mirrored about X: 180h, and FN then 180.
proc place_row {r flip} {
    global w row placed
    set x 0
    set got {}
    foreach it $r {
        lassign $it c o
        set y [expr {$flip ? 2 * $row : 0}]
        if {$o eq "N"} {
            set m [expr {$flip ? "180h" : "0"}]
            set u [getcell $c $m child 0 0 parent $x $y]
        } else {
            set m [expr {$flip ? "180" : "h"}]
            set u [getcell $c $m child 0 0 parent [expr {$x + $w($c)}] $y]
        }
        select cell $u
        set ori [instance orientation]
        set want [dict get {0 0 h 0h 180h 180h 180 180} $m]
        if {$ori ne $want} { bract_die "instance $u of $c placed as $ori, not $want" }
        lappend got [list $c $o $x]
        incr placed
        incr x $w($c)
    }
    return [list $x $got]
}

# Check a placed row: abutting, every ordered pair, every mirror pair, TAP gaps.
proc check_row {k got} {
    global w lib tap tapdist scale
    set x 0
    set last ""
    set maxgap 0
    foreach g $got {
        lassign $g c o gx
        if {$gx != $x} { bract_die "row $k: $c at $gx, not abutting at $x" }
        if {$c eq $tap} {
            if {$last ne "" && $gx - $last > $maxgap} { set maxgap [expr {$gx - $last}] }
            set last $gx
        }
        incr x $w($c)
    }
    if {$maxgap > $tapdist} { bract_die "row $k: taps $maxgap units apart > $tapdist" }
    set pairs [dict create]
    foreach a [lrange $got 0 end-1] b [lrange $got 1 end] {
        dict set pairs "[lindex $a 0]:[lindex $a 1]|[lindex $b 0]:[lindex $b 1]" 1
    }
    set miss {}
    foreach a $lib {
        foreach b $lib {
            if {![dict exists $pairs "$a:N|$b:N"]} { lappend miss "$a|$b" }
        }
        foreach p [list "$a:N|$a:FN" "$a:FN|$a:N"] {
            if {![dict exists $pairs $p]} { lappend miss $p }
        }
    }
    set need [expr {[llength $lib] * ([llength $lib] + 2)}]
    if {[llength $miss]} { bract_die "row $k misses [llength $miss] of $need pairs: [lrange $miss 0 9]" }
    puts "ABUT_PAIRS row=$k ordered=[expr {[llength $lib] ** 2}] mirrored=[expr {2 * [llength $lib]}] all present"
    puts [format "ABUT_TAPS row=%d max_gap_um=%.3f tap_distance_um=%.3f" $k [expr {$maxgap / $scale}] [expr {$tapdist / $scale}]]
    return $x
}

set rows [list [add_taps $items] [add_taps [lreverse $items]]]
cellname create $name
load $name
set placed 0
set width 0
set k 0
foreach r $rows {
    puts "ABUT_ROW $k cells=[llength $r]: [join [lmap it $r {expr {[lindex $it 1] eq "N" ? [lindex $it 0] : "[lindex $it 0]/FN"}}] { }]"
    lassign [place_row $r $k] x got
    check_row $k $got
    if {$x > $width} { set width $x }
    incr k
}
property FIXED_BBOX "0 0 $width [expr {2 * $row}]"
select top cell
gds write [file join $out $name.gds]
set here [pwd]
cd $out
save $name
cd $here
puts [format "ARRAY %s %d %d instances=%d width_um=%.2f library=%s" $name $width [expr {2 * $row}] $placed [expr {$width / $scale}] [join $lib ,]]
puts "ABUT_DONE $name"
quit -noprompt
