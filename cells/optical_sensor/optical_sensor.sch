v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/optical_sensor/optical_sensor.sch
* Four-transistor optical sensor schematic
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 100 -200 160 -200 {lab=EN_B}
N 160 -260 160 -200 {lab=EN_B}
N 160 -200 160 -140 {lab=EN_B}
N 200 -230 200 -200 {lab=SN}
N 200 -200 200 -170 {lab=SN}
N 200 -200 300 -200 {lab=SN}
N 300 -200 400 -200 {lab=SN}
N 400 -260 400 -200 {lab=SN}
N 400 -200 400 -140 {lab=SN}
N 400 -260 440 -260 {lab=SN}
N 400 -140 440 -140 {lab=SN}
N 200 -320 200 -290 {lab=VGND}
N 200 -110 200 -80 {lab=VGND}
N 200 -260 300 -260 {lab=VPB}
N 200 -140 300 -140 {lab=VNB}
N 480 -320 480 -290 {lab=VPWR}
N 480 -110 480 -80 {lab=VGND}
N 480 -260 580 -260 {lab=VPB}
N 480 -140 580 -140 {lab=VNB}
N 480 -230 480 -200 {lab=ALARM_B}
N 480 -200 480 -170 {lab=ALARM_B}
N 480 -200 640 -200 {lab=ALARM_B}
N 740 -230 740 -170 {lab=ALARM_B}
N 740 -110 740 -80 {lab=VGND}
N 740 -140 800 -140 {lab=VNB}
N 660 -140 700 -140 {lab=SN}
C {sky130_fd_pr/nfet_01v8.sym} 180 -140 0 0 {name=MD
W=0.42
L=0.15
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -260 2 1 {name=MS
W=0.42
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as=1.00162
ps=4.09
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -140 0 0 {name=MNa
W=0.42
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 720 -140 0 0 {name=MNb
W=0.42
L=0.15
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -260 0 0 {name=MP
W=0.42
L=0.15
nf=1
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
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=EN_B}
C {devices/opin.sym} 640 -200 0 0 {name=p2 lab=ALARM_B}
C {devices/iopin.sym} 100 -460 0 0 {name=p3 lab=VPWR}
C {devices/iopin.sym} 100 -430 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 100 -400 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 100 -370 0 0 {name=p6 lab=VNB}
C {devices/lab_wire.sym} 300 -200 0 0 {name=l1 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 300 -260 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l9 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l10 sig_type=std_logic lab=ALARM_B}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 800 -140 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l13 sig_type=std_logic lab=SN}
