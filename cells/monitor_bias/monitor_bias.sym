v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/monitor_bias/monitor_bias.sym
* Monitor bias symbol for testbenches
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
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 -20 -120 -20 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 -120 20 -100 {}
L 4 20 100 20 120 {}
B 5 117.5 -62.5 122.5 -57.5 {name=IPTAT_N dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=IPTAT_P dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ICONST_N dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ICONST_P dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VRING dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VGN dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VGP dir=out}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VPWR dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=VGND dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VPB dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VNB dir=inout}
T {IPTAT_N} 95 -66 0 1 0.2 0.2 {}
T {IPTAT_P} 95 -46 0 1 0.2 0.2 {}
T {ICONST_N} 95 -26 0 1 0.2 0.2 {}
T {ICONST_P} 95 -6 0 1 0.2 0.2 {}
T {VRING} 95 14 0 1 0.2 0.2 {}
T {VGN} 95 34 0 1 0.2 0.2 {}
T {VGP} 95 54 0 1 0.2 0.2 {}
T {VPWR} -20 -95 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -95 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 83 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 83 0 0 0.15 0.15 {hcenter=true}
T {@symname} -45 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} -45 15 0 0 0.2 0.2 {hcenter=true}
