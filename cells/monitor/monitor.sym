v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/monitor/monitor.sym
* Temperature and process monitor symbol
* =============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=MODE_N dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=MODE_P dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT_PTAT dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=OUT_CONST dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
T {EN} -95 -26 0 0 0.2 0.2 {}
T {MODE_N} -95 -6 0 0 0.2 0.2 {}
T {MODE_P} -95 14 0 0 0.2 0.2 {}
T {OUT_PTAT} 95 -26 0 1 0.2 0.2 {}
T {OUT_CONST} 95 -6 0 1 0.2 0.2 {}
T {VPWR} -20 -55 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 43 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -55 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 43 0 0 0.15 0.15 {hcenter=true}
T {@symname} -45 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} -45 15 0 0 0.2 0.2 {hcenter=true}
