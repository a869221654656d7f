# planted fault (fill): one met3 fill rectangle drawn across the tile's B0 and B1 port wires (met3,
# 1 um apart), i.e. a fill shape touching two nets. Fill types connect like the metal they fill
# (kit tech `connect`), so B0 and B1 merge: the LVS of the filled tile must fail.
proc fill_rects {R dir} {
    set lb [actank::tile::mag_labels [file join $dir actank_tile.mag]]
    lassign [dict get $lb B0] l0 a0 b0 c0 d0
    lassign [dict get $lb B1] l1 a1 b1 c1 d1
    if {$l0 ne "metal3" || $l1 ne "metal3"} { error "fill_short fault: B0/B1 labels are not on metal3" }
    dict lappend R m3 [list [expr {min($a0, $a1)}] [expr {min($b0, $b1)}] [expr {max($c0, $c1)}] [expr {max($d0, $d1)}]]
    return $R
}
