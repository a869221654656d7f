# Fixed-seed mismatch Monte Carlo of the tile schematic (issue 6), CI short form: all 20
# fixed seeds (tt_mm, .option seed=N): transient at the mid code (form mc: 4 ps step) + 6 tuning points per seed. Every seed is
# held against spec/spec.tsv (tile-wide v_dev_max since the bank gate divider; before, the core's devices only);
# the spread of f, I and swing is printed. Full form: bench/run_mc.tcl --seeds 20.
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
    check_mc_seed "" $s $m $rows
}
# mismatch is really applied: the seeds differ in frequency and current
set sp [actank::bench::mc_spread $res]
check mc_mismatch_active { expr {[lindex [dict get $sp f_osc] 1] > 0 && [lindex [dict get $sp i_supply] 1] > 0} }
