v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/device_row/device_row.sch
* Device row test cell schematic
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 260 -230 260 -260 {lab=ND}
N 260 -170 260 -140 {lab=NS}
N 220 -200 180 -200 {lab=NG}
N 260 -200 320 -200 {lab=VNB}
N 560 -230 560 -260 {lab=PS}
N 560 -170 560 -140 {lab=PD}
N 520 -200 480 -200 {lab=PG}
N 560 -200 620 -200 {lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MN
W=4
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MP
W=4
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/opin.sym} 100 -500 0 0 {name=p1 lab=ND}
C {devices/ipin.sym} 100 -470 0 0 {name=p2 lab=NG}
C {devices/iopin.sym} 100 -440 0 0 {name=p3 lab=NS}
C {devices/opin.sym} 100 -410 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} 100 -380 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} 100 -350 0 0 {name=p6 lab=PS}
C {devices/iopin.sym} 100 -320 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} 100 -290 0 0 {name=p8 lab=VNB}
C {devices/lab_pin.sym} 260 -260 0 0 {name=l1 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 260 -140 0 0 {name=l2 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l5 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 560 -140 0 0 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l7 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=VPB}
