# views.tcl -- writers for the non-layout views of a cell: xschem symbol (.sym), xschem schematic
# (.sch) built from instances + net labels, Verilog-A (.va) of a capacitor bank. Pure Tcl, shared
# (the tile reuses sym/sch). LEF comes from Magic (`lef write`), see bank.tcl.
namespace eval actank::views {}

# sym NAME PINS ?DIRS? -> xschem symbol text: a box, inputs on the left, the rest on the right.
# The pin order of the .subckt is the order of the B 5 boxes (= PINS order).
proc actank::views::sym {name pins {dirs {}}} {
    set n [llength $pins]
    set h [expr {max(2, $n) * 20 + 20}]
    set t "v {xschem version=3.4.5 file_version=1.2}\n"
    append t "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append t "P 4 5 -60 -20 60 -20 60 [expr {$h - 20}] -60 [expr {$h - 20}] -60 -20 {}\n"
    set i 0
    foreach p $pins {
        set d [expr {[dict exists $dirs $p] ? [dict get $dirs $p] : "inout"}]
        set y [expr {$i * 20}]
        if {$d eq "in"} { set x -80; set lx -60 } else { set x 80; set lx 60 }
        append t "L 4 $x $y $lx $y {}\n"
        append t "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$p dir=$d}\n"
        set tx [expr {$x < 0 ? -55 : 55}]
        set fl [expr {$x < 0 ? 0 : 1}]
        append t "T {$p} $tx [expr {$y - 6}] 0 $fl 0.2 0.2 {}\n"
        incr i
    }
    append t "T {@symname} -55 [expr {$h - 15}] 0 0 0.2 0.2 {}\nT {@name} 55 -35 0 1 0.2 0.2 {}\n"
    return $t
}

# sch PORTS INSTS -> xschem schematic text. PORTS: list of {name dir}. INSTS: list of
# {symbol attrs {pinname {dx dy} ...} {pinname net ...}}: each instance pin gets a lab_pin with its
# net at the pin's coordinate, so connectivity is by label (no wires needed).
proc actank::views::sch {ports insts} {
    set t "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set y 0
    set k 0
    foreach p $ports {
        lassign $p name dir
        set s [expr {$dir eq "in" ? "ipin.sym" : ($dir eq "out" ? "opin.sym" : "iopin.sym")}]
        append t "C {$s} -200 $y 0 0 {name=p[incr k] lab=$name}\n"
        incr y 30
    }
    set i 0
    foreach in $insts {
        lassign $in symb attrs pinxy nets
        set x [expr {($i % 12) * 160}]
        set yy [expr {($i / 12) * 140}]
        append t "C {$symb} $x $yy 0 0 {$attrs}\n"
        foreach {pn xy} $pinxy {
            lassign $xy dx dy
            append t "C {lab_pin.sym} [expr {$x + $dx}] [expr {$yy + $dy}] 0 0 {name=l[incr k] lab=[dict get $nets $pn]}\n"
        }
        incr i
    }
    return $t
}

# kit symbol pin offsets (sky130_fd_pr xschem symbols, read from the .sym B 5 boxes)
namespace eval actank::views {
    variable kitpins {
        sky130_fd_pr/nfet_01v8.sym {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sky130_fd_pr/cap_mim_m3_1.sym {c0 {0 -30} c1 {0 30}}
        sky130_fd_pr/res_xhigh_po_0p35.sym {P {0 -30} M {0 30} B {-20 0}}
    }
}

# Verilog-A bank model. D: dict kind bits name con coff ron cpar (per unit, per side; for dm the
# bridge of a unit is con/2 in series with ron, the off bridge coff/2; cpar/cpon per unit per side to VSS with the unit off/on).
proc actank::views::bank_va {D} {
    dict with D {}
    set nu [expr {(1 << $bits) - 1}]
    set bl {}
    for {set b 0} {$b < $bits} {incr b} { lappend bl B$b }
    set ports [concat P N VSS $bl]
    if {[info exists unit] && $unit} { set bl G; set ports {P N G VSS} }
    set t "// $name : behavioural $bits-bit [expr {$kind eq "cm" ? "C_CM (side to VSS)" : "C_DM (bridge P-N)"}] bank\n"
    append t "// written by actank (lib/actank/views.tcl); values per unit from the extracted leaf cell at 5 GHz\n"
    append t "// (1 nS across each switch branch keeps the internal node defined at DC)\n// code = sum 2^b * (V(Bb,VSS) > vth); on units: con in series with ron; off units: coff.\n"
    append t "`include \"disciplines.vams\"\n\n"
    append t "module ${name}([join $ports {, }]);\n"
    append t "    inout P, N, VSS;\n    input [join $bl {, }];\n"
    append t "    electrical P, N, VSS, [join $bl {, }], xp, xn;\n"
    append t [format "    parameter real con = %.6g;\n    parameter real coff = %.6g;\n" $con $coff]
    append t [format "    parameter real ron = %.6g;\n    parameter real cpar = %.6g;\n" $ron $cpar]
    if {![info exists cbr]} { set cbr 0.0 }
    if {![info exists cpon]} { set cpon $cpar }
    append t [format "    parameter real cpon = %.6g;\n" $cpon]
    append t [format "    parameter real cbr = %.6g;\n" $cbr]
    append t "    parameter real vth = 0.9;\n"
    append t "    real non;\n    analog begin\n        non = 0;\n"
    for {set b 0} {$b < $bits} {incr b} {
        append t "        if (V([lindex $bl $b], VSS) > vth) non = non + [expr {1 << $b}];\n"
    }
    # gate divider (bank.tcl): the DC load R1 + R2 of each code input (kit model, nominal)
    if {[info exists rdiv] && [llength $rdiv] == $bits} {
        foreach b $bl r $rdiv { append t [format "        I(%s, VSS) <+ V(%s, VSS) / %.6g;\n" $b $b $r] }
    }
    append t "        I(P, N) <+ $nu * cbr * ddt(V(P, N));\n"
    if {$kind eq "cm"} {
        append t "        I(P, xp) <+ V(P, xp) * (non / ron + 1e-9);\n"
        append t "        I(xp, VSS) <+ non * con * ddt(V(xp, VSS));\n"
        append t "        I(P, VSS) <+ (($nu - non) * coff + $nu * cpar) * ddt(V(P, VSS));\n"
        append t "        I(N, xn) <+ V(N, xn) * (non / ron + 1e-9);\n"
        append t "        I(xn, VSS) <+ non * con * ddt(V(xn, VSS));\n"
        append t "        I(N, VSS) <+ (($nu - non) * coff + $nu * cpar) * ddt(V(N, VSS));\n"
    } else {
        append t "        I(P, xp) <+ V(P, xp) * (non / ron + 1e-9);\n"
        append t "        I(xp, N) <+ non * 0.5 * con * ddt(V(xp, N));\n"
        append t "        I(P, N) <+ ($nu - non) * 0.5 * coff * ddt(V(P, N));\n"
        append t "        I(P, VSS) <+ (($nu - non) * cpar + non * cpon) * ddt(V(P, VSS));\n"
        append t "        I(N, VSS) <+ (($nu - non) * cpar + non * cpon) * ddt(V(N, VSS));\n"
        append t "        I(xn, VSS) <+ 1e-9 * V(xn, VSS);\n"
    }
    append t "    end\nendmodule\n"
}
