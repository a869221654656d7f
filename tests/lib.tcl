# tests/lib.tcl -- a very small test library. Each tests/test_*.tcl is its own tclsh process;
# every check prints one line "PASS name" or "FAIL name: why". tests/summary.tcl counts them.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib actank actank.tcl]
set ::T(root) $actank::root
set ::T(build) [file join $actank::root build test]
file mkdir $::T(build)

# check NAME SCRIPT: SCRIPT returns true for pass; an error is a fail with its message.
proc check {name script} {
    if {[catch {uplevel 1 $script} r]} {
        puts "FAIL $name: [lindex [split $r \n] 0]"
    } elseif {[string is true -strict $r]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: returned '$r'"
    }
}
# near A B TOL: |A-B| <= TOL*|B| (relative)
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }
# run the CLI: returns {rc output}
proc cli {args} {
    set rc [catch {exec tclsh [file join $::T(root) actank] {*}$args 2>@1} out opt]
    if {$rc} {
        set ec [dict get $opt -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $rc $out
}
# check_mc_seed PREFIX SEED M ROWS: one mismatch seed's measures M held against spec/spec.tsv
# (every transient row, f_centre, tuning_range); one check line per row, named PREFIXseedS_row.
proc check_mc_seed {prefix s m rows} {
    foreach j [actank::bench::judge $m $rows] {
        lassign $j k v ok margin
        uplevel 1 [list check "${prefix}seed${s}_$k" [list if $ok {expr 1} else [list error "$v fails spec/spec.tsv (margin $margin)"]]]
    }
    foreach k {f_centre tuning_range} {
        set v [dict get $m $k]
        lassign [actank::spec_judge $rows $k $v] ok margin
        uplevel 1 [list check "${prefix}seed${s}_$k" [list if $ok {expr 1} else [list error "$v fails spec/spec.tsv (margin $margin)"]]]
    }
}
