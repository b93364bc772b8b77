v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/photodiode/photodiode.sch
* Photodiode test cell schematic
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 240 -230 240 -260 {lab=VPB}
N 240 -170 240 -140 {lab=PD}
N 540 -230 540 -260 {lab=ND}
N 540 -170 540 -140 {lab=VNB}
C {sky130_fd_pr/diode.sym} 240 -200 0 0 {name=D1
model=diode_pd2nw_05v5
area=4
perim=8
spiceprefix=X
}
C {sky130_fd_pr/diode.sym} 540 -200 0 0 {name=D2
model=diode_pw2nd_05v5
area=4
perim=8
spiceprefix=X
}
C {devices/iopin.sym} 100 -500 0 0 {name=p1 lab=PD}
C {devices/iopin.sym} 100 -470 0 0 {name=p2 lab=ND}
C {devices/iopin.sym} 100 -440 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 100 -410 0 0 {name=p4 lab=VNB}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l3 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l4 sig_type=std_logic lab=VNB}
