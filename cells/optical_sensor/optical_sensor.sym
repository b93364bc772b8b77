v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/optical_sensor/optical_sensor.sym
* Optical sensor symbol for testbenches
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN_B dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ALARM_B dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
T {EN_B} -55 -6 0 0 0.2 0.2 {}
T {ALARM_B} 55 -6 0 1 0.2 0.2 {}
T {VPWR} -20 -55 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -55 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 43 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 43 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 15 0 0 0.2 0.2 {hcenter=true}
