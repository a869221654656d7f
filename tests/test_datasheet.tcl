# ./actank datasheet regenerates the page from measures: the FoM row check, the spec rows,
# a planted failing measure shows as FAIL, plots are written.
source [file join [file dirname [info script]] lib.tcl]
set d [file join $::T(build) ds_case]
file delete -force $d
actank::meas_write $d/m/a.meas schematic tt "" {f_osc 5.1 i_supply 2.4 vdiff_pk 1.1 pn_1M -100 pn_10M -120 fom_10M -180}
actank::meas_write $d/m/b.meas schematic ss "" {f_osc 5.0 i_supply 2.3 vdiff_pk 1.0}
for {set i 1} {$i <= 5} {incr i} {
    actank::meas_write $d/m/mc$i.meas schematic tt_mm $i [list f_osc [expr {5.1+0.01*$i}] i_supply [expr {2.4+0.01*$i}] vdiff_pk 1.1]
}
set f [open $d/m/pn_sch_tt.tsv w]; puts $f "offset_hz\tL_dbc\n1e6\t-100\n1e7\t-120"; close $f
lassign [cli datasheet --measures $d/m --out $d/ds.md] rc out
check ds_rc0 { expr {$rc == 0} }
set f [open $d/ds.md]; fconfigure $f -encoding utf-8; set txt [read $f]; close $f
check ds_fom_paper_row  { regexp {→ \*\*-191\.0 dB\*\*} $txt }
check ds_isupply_row    { regexp {\| i_supply \| schematic \| ≤ 3.0 \| mA \| supply current ≤ 3 mA at 1.8 V \| 2.45 \|} $txt }
check ds_mc_table       { regexp {\| schematic \| f_osc \| 5 \| 5.13 \|} $txt }
check ds_pn_table       { regexp {\| schematic \| tt \| -100 \| -120 \|} $txt }
check ds_plots_written  { expr {[file size $d/ds/mc.png] > 1000 && [file size $d/ds/pn.png] > 1000} }
check ds_lists_missing  { regexp {Rows with no measure yet: f_centre} $txt }
# planted: an over-current run must show as FAIL on the page
actank::meas_write $d/m/c.meas schematic ff "" {i_supply 3.3}
lassign [cli datasheet --measures $d/m --out $d/ds.md] rc out
set f [open $d/ds.md]; fconfigure $f -encoding utf-8; set txt [read $f]; close $f
check ds_shows_fail     { regexp {\| i_supply \| schematic .*\*\*FAIL\*\* \| ff} $txt }
lassign [cli datasheet --measures $d/none --out $d/ds2.md] rc out
check ds_no_measures_rc2 { expr {$rc == 2} }
# extracted view and extended corners: both views on the page, extended corners in their own table,
# an extended value outside a limit is shown but not counted as a failure
set d3 [file join $::T(build) ds_case_ext]
file delete -force $d3
actank::meas_write $d3/m/a.meas schematic tt 0 {f_osc 5.0 i_supply 2.4 vdiff_pk 1.1}
actank::meas_write $d3/m/b.meas extracted tt 0 {f_osc 4.4 i_supply 2.7 vdiff_pk 0.8}
actank::meas_write $d3/m/c.meas extracted ext:tt_125C 0 {f_osc 4.3 i_supply 3.2 vdiff_pk 0.7}
lassign [cli datasheet --measures $d3/m --out $d3/ds.md] rc out
set f [open $d3/ds.md]; fconfigure $f -encoding utf-8; set txt [read $f]; close $f
check ds_both_views { expr {[regexp {\| vdiff_pk \| schematic \| ≥ 0.9 .*\| pass \|} $txt] && [regexp {\| vdiff_pk \| extracted \| ≥ 0.9 .*\*\*FAIL\*\* \| tt} $txt]} }
check ds_extended_table { regexp {## Extended corners.*\| i_supply \| extracted \| ≤ 3.0 .*\| outside \| ext:tt_125C \(1\) \|} $txt }
check ds_extended_run_marked { regexp {\| extracted \| ext:tt_125C \(extended\) \|} $txt }
check ds_extended_not_counted { regexp {wrote .* \(1 failing} $out }
