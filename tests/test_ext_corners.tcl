# Extended corners (issue 6), report only: the short transient bench at sf, fs, tt -40 C, tt 125 C,
# tt VDD 1.62 V and 1.98 V (actank::bench::tran_ext) on the schematic tile and on the extracted tile
# (built here into build/test/ext_corners/vco, no DRC). Measures: corner "ext:<name>", tags sch/ext
# (build/measures/tran_{sch,ext}_ext_<name>.meas): ./actank check and the datasheet list them apart and
# never count them against the spec. This file fails only when a run produced no measure; each figure's
# standing against spec/spec.tsv is printed as a REPORT line.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set D [actank::design_load [file join $::T(root) designs vco5g.tcl]]
set T0 [clock seconds]
if {[catch { actank::tile::build $D [file join $::T(build) ext_corners vco] "" 0 1 } t]} {
    check extc_tile_built { error $t }
    return
}
check extc_tile_built { file exists [dict get $t rc_netlist] }
dict set D simnet [dict get $t rc_netlist]
set rows [actank::spec_load]
set names [dict keys $actank::bench::ext_corners]
foreach {view tag} {schematic sch extracted ext} {
    set t0 [clock seconds]
    if {[catch { actank::bench::tran_ext $D short $tag $view } res]} {
        check "extc_${tag}_ran" { error $res }
        continue
    }
    check "extc_${tag}_ran" { expr {[lsort [dict keys $res]] eq [lsort $names]} }
    puts "extended corners, $view: wall [expr {[clock seconds]-$t0}] s"
    puts [actank::bench::table $res]
    foreach n $names {
        set fn [file join $::T(root) build measures tran_${tag}_ext_$n.meas]
        check "extc_${tag}_${n}_measured" {
            set m [lindex [actank::meas_load [list $fn]] 0]
            if {[dict get $m corner] ne "ext:$n" || [dict get $m view] ne $view} { error "$fn: corner [dict get $m corner] view [dict get $m view]" }
            foreach k {i_supply vdiff_pk v_dev_max v_out_range t_start f_osc} {
                if {![dict exists $m values $k] || [dict get $m values $k] eq ""} { error "$fn has no $k" }
            }
            string is double -strict [dict get $m values i_supply]
        }
        if {![dict exists $res $n]} continue
        set out {}
        foreach j [actank::bench::judge [dict get $res $n] $rows] {
            lassign $j k v ok margin
            if {!$ok} { lappend out "$k=[format %.4g $v]" }
        }
        puts "REPORT $view ext:$n: [expr {[llength $out] ? "outside the spec limits: [join $out {, }]" : "within every transient limit"}] (extended corner, not gating)"
    }
}
puts "test_ext_corners: wall [expr {[clock seconds]-$T0}] s"
