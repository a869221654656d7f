v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @model"
template="name=x1 model=actank_wiring"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 180 -60 180 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUTP dir=inout}
T {OUTP} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=OUTN dir=inout}
T {OUTN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CT dir=inout}
T {CT} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
T {VDD} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {VSS} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VTUNE dir=inout}
T {VTUNE} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VN_BIAS dir=inout}
T {VN_BIAS} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VP_BIAS dir=inout}
T {VP_BIAS} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=IBIAS dir=inout}
T {IBIAS} -55 154 0 0 0.2 0.2 {}
T {@name} 0 -35 0 0 0.2 0.2 {}
T {@model (tank wiring C, layout-derived)} -55 185 0 0 0.15 0.15 {}
