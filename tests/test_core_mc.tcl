# Fixed-seed mismatch Monte Carlo of the tile schematic (issue 6), CI short form: all 20
# fixed seeds (tt_mm, .option seed=N): transient at the mid code (form mc: 4 ps step) + 6 tuning points per seed. Every seed is
# held against spec/spec.tsv (v_dev_max: the core's devices here, the tile-wide figure goes to
# ./actank check); the spread of f, I and swing is printed. Full form: bench/run_mc.tcl --seeds 20.
source [file join [file dirname [info script]] lib.tcl]
set D [actank::design_load [file join $::T(root) designs vco5g.tcl]]
set N 20
set t0 [clock seconds]
if {[catch { actank::bench::mc $D $N short sch } res]} {
    check mc_ran { error $res }
    return
}
check mc_ran { expr {[dict size $res] == $N} }
puts "mc wall [expr {[clock seconds]-$t0}] s ($N seeds: [dict keys $res])"
puts [actank::bench::mc_table $res]
set rows [actank::spec_load]
dict for {s m} $res {
    foreach j [actank::bench::judge $m $rows] {
        lassign $j k v ok margin
        if {$k eq "v_dev_max"} {
            set v [dict get $m v_dev_max_core]; set k v_dev_max_core
            lassign [actank::spec_judge $rows v_dev_max $v] ok margin
        }
        check "seed${s}_$k" { if {!$ok} { error "$v fails spec/spec.tsv (margin $margin)" }; expr 1 }
    }
    foreach k {f_centre tuning_range} {
        lassign [actank::spec_judge $rows $k [dict get $m $k]] ok margin
        check "seed${s}_$k" { if {!$ok} { error "[dict get $m $k] fails spec/spec.tsv (margin $margin)" }; expr 1 }
    }
}
# mismatch is really applied: the seeds differ in frequency and current
set sp [actank::bench::mc_spread $res]
check mc_mismatch_active { expr {[lindex [dict get $sp f_osc] 1] > 0 && [lindex [dict get $sp i_supply] 1] > 0} }
