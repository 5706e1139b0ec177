# Switch row order, shared by layout/unit_array.tcl and layout/driver_row.tcl.
# Cell q of the row spans x = cell_left(q) to cell_left(q) + pitch in both blocks.

set pitch 10.0

proc cell_left {q} {
    global pitch
    return [expr {$pitch * ($q + 2)}]
}

# MATRIX PLACEMENT
# Unit (r, c): columns from the left, rows from the bottom. Point symmetry about
# the centre pairs unit 2m in column 3 - m with unit 2m + 1 in column 4 + m.
proc subarray_of {r c} {
    if {$c <= 3} { return [expr {($r + 2 * $c) % 8}] }
    return [expr {((7 - $r) + 2 * (7 - $c)) % 8}]
}
proc unit_of {c} {
    if {$c <= 3} { return [expr {2 * (3 - $c)}] }
    return [expr {2 * ($c - 4) + 1}]
}

# SWITCH ROW
# The two outer eighths on either side swap neighbouring rows, so that every
# subarray's units lie at the same total distance from the row's centre.
array set element_cell {}
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 8} {incr r} {
        set k [expr {$c <= 1 || $c >= 6 ? $r ^ 1 : $r}]
        set q [expr {$c <= 3 ? 8 * $c + $k : 34 + 8 * ($c - 4) + $k}]
        set element_cell([expr {8 * [subarray_of $r $c] + [unit_of $c]}]) $q
    }
}
set element_cell(65) 32
set element_cell(64) 33
array set cell_element {}
foreach {element q} [array get element_cell] { set cell_element($q) $element }
if {[array size cell_element] != 66} { error "switch row positions are not one a cell" }
