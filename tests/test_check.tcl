# ./actank check: judges measures against spec/, reports the worst case, fails on a fail or a missing row.
source [file join [file dirname [info script]] lib.tcl]
set rows [actank::spec_load]
set d [file join $::T(build) check_case]
file delete -force $d
actank::meas_write $d/a.meas schematic tt "" {f_centre 5.02 i_supply 2.1 vdiff_pk 1.1}
actank::meas_write $d/b.meas schematic ss "" {f_centre 4.90 i_supply 1.9 vdiff_pk 0.95}
actank::meas_write $d/c.meas schematic tt_mm 7 {f_centre 5.05 i_supply 2.2 vdiff_pk 1.0}
set res [actank::check $rows [actank::meas_load [glob $d/*.meas]]]
proc pick {res id} { foreach c $res { if {[dict get $c id] eq $id} { return $c } } ; error "no $id" }
check worst_fcentre_is_ss   { expr {[dict get [pick $res f_centre] where] eq "ss"} }
check worst_isup_is_mc7     { expr {[dict get [pick $res i_supply] where] eq "tt_mm seed 7"} }
check n_runs                { expr {[dict get [pick $res vdiff_pk] n] == 3} }
check all_pass              { expr {[dict get [pick $res vdiff_pk] pass] && [dict get [pick $res i_supply] pass]} }
lassign [cli check --dir $d] rc out
check cli_pass_rc0          { expr {$rc == 0 && [regexp {0 failing} $out]} }
lassign [cli check --dir $d --require schematic:t_start] rc out
check cli_missing_row_fails { expr {$rc == 1 && [regexp {MISSING schematic t_start} $out]} }
# planted: one run over the current limit must fail the check
actank::meas_write $d/d.meas schematic ff "" {i_supply 3.2}
lassign [cli check --dir $d] rc out
check cli_overcurrent_fails { expr {$rc == 1 && [regexp {i_supply +schematic.*FAIL ff} $out]} }
lassign [cli check --dir [file join $d nosuch]] rc out
check cli_no_measures_rc2   { expr {$rc == 2} }
# corner runs written with seed 0 are not mismatch runs
actank::meas_write $d/e.meas schematic ss 0 {vdiff_pk 0.91}
set res [actank::check $rows [actank::meas_load [glob $d/*.meas]]]
check seed0_is_corner { expr {[dict get [pick $res vdiff_pk] where] eq "ss"} }
# views apart, extended corners (corner ext:<name>) reported but never gating
set d2 [file join $::T(build) check_case_ext]
file delete -force $d2
actank::meas_write $d2/a.meas schematic tt 0 {i_supply 2.1 vdiff_pk 1.1}
actank::meas_write $d2/b.meas extracted tt 0 {i_supply 2.0 vdiff_pk 0.8}
actank::meas_write $d2/c.meas schematic ext:tt_125C 0 {i_supply 3.4 vdiff_pk 1.0}
set res [actank::check $rows [actank::meas_load [glob $d2/*.meas]]]
check ext_scope_apart {
    set sc [lmap c $res {list [dict get $c id] [dict get $c view] [dict get $c scope] [dict get $c pass]}]
    expr {{i_supply schematic spec 1} in $sc && {i_supply schematic extended 0} in $sc && {vdiff_pk extracted spec 0} in $sc}
}
check ext_not_counted { expr {[actank::check_nfail $res] == 1} }
lassign [cli check --dir $d2] rc out
check cli_views_printed_apart { expr {[regexp {== view schematic: spec} $out] && [regexp {== view extracted: spec} $out] && [regexp {== view schematic: extended corners} $out]} }
check cli_ext_reported_out { expr {[regexp {i_supply +schematic .* OUT +ext:tt_125C} $out] && [regexp {1 failing; extended corners: 2 row/view results, 1 outside} $out] && $rc == 1} }
file delete $d2/b.meas
lassign [cli check --dir $d2] rc out
check cli_ext_fail_does_not_gate { expr {$rc == 0} }
