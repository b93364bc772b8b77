v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/monitor_ring/monitor_ring.sym
* Monitor ring oscillator symbol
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
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 100 -100 120 -100 {}
L 4 -20 -160 -20 -140 {}
L 4 -20 140 -20 160 {}
L 4 20 -160 20 -140 {}
L 4 20 140 20 160 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=EN dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=SELB dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=SELB_B dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SELN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SELN_B dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=SELP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=SELP_B dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=IN_N dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=IN_P dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=VGN dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=VGP dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=VRING dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=OUT dir=out}
B 5 -22.5 -162.5 -17.5 -157.5 {name=VPWR dir=inout}
B 5 -22.5 157.5 -17.5 162.5 {name=VGND dir=inout}
B 5 17.5 -162.5 22.5 -157.5 {name=VPB dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=VNB dir=inout}
T {EN} -95 -106 0 0 0.2 0.2 {}
T {SELB} -95 -86 0 0 0.2 0.2 {}
T {SELB_B} -95 -66 0 0 0.2 0.2 {}
T {SELN} -95 -46 0 0 0.2 0.2 {}
T {SELN_B} -95 -26 0 0 0.2 0.2 {}
T {SELP} -95 -6 0 0 0.2 0.2 {}
T {SELP_B} -95 14 0 0 0.2 0.2 {}
T {IN_N} -95 34 0 0 0.2 0.2 {}
T {IN_P} -95 54 0 0 0.2 0.2 {}
T {VGN} -95 74 0 0 0.2 0.2 {}
T {VGP} -95 94 0 0 0.2 0.2 {}
T {VRING} -95 114 0 0 0.2 0.2 {}
T {OUT} 95 -106 0 1 0.2 0.2 {}
T {VPWR} -20 -135 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 123 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -135 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 123 0 0 0.15 0.15 {hcenter=true}
T {@symname} -45 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} -45 15 0 0 0.2 0.2 {hcenter=true}
