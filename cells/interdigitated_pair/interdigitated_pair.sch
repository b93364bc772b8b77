v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/interdigitated_pair/interdigitated_pair.sch
* Interdigitated pair test cell schematic
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 260 -230 260 -260 {lab=DA}
N 260 -170 260 -140 {lab=S}
N 220 -200 180 -200 {lab=GA}
N 260 -200 320 -200 {lab=VNB}
N 560 -230 560 -260 {lab=DB}
N 560 -170 560 -140 {lab=S}
N 520 -200 480 -200 {lab=GB}
N 560 -200 620 -200 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MA
W=8
L=2.5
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 0 0 {name=MB
W=8
L=2.5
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
C {devices/opin.sym} 100 -500 0 0 {name=p1 lab=DA}
C {devices/opin.sym} 100 -470 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} 100 -440 0 0 {name=p3 lab=GA}
C {devices/ipin.sym} 100 -410 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} 100 -380 0 0 {name=p5 lab=S}
C {devices/iopin.sym} 100 -350 0 0 {name=p6 lab=VNB}
C {devices/lab_pin.sym} 260 -260 0 0 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 260 -140 0 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 560 -140 0 0 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l7 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=VNB}
