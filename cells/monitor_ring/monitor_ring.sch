v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/monitor_ring/monitor_ring.sch
* Monitor ring: seven current-starved stages with MODE rails
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 80 -1020 0 0 0.5 0.5 {}
T {Stage 1, gated by EN} 340 -1040 0 0 0.5 0.5 {}
T {Stages 2 to 7: switch at the rail, starving device at the output} 1060 -1040 0 0 0.5 0.5 {}
T {Mirror diodes of MODE both} 2900 -1040 0 0 0.5 0.5 {}
T {Footer rail GN: mirror, V_GN or fully on} 3620 -1040 0 0 0.5 0.5 {}
T {Header rail GP: mirror, V_GP or fully on} 5180 -1040 0 0 0.5 0.5 {}
T {Output: buffers on VRING, level shifter and driver on VPWR} 6740 -1040 0 0 0.5 0.5 {}
N 460 -900 420 -900 {lab=y7}
N 500 -900 540 -900 {lab=VRING}
N 500 -930 500 -960 {lab=VRING}
N 460 -740 420 -740 {lab=GP}
N 500 -740 540 -740 {lab=VRING}
N 500 -870 500 -820 {lab=ps1}
N 500 -820 500 -770 {lab=ps1}
N 460 -580 420 -580 {lab=GN}
N 500 -580 540 -580 {lab=VNB}
N 500 -710 500 -660 {lab=y1}
N 500 -660 500 -610 {lab=y1}
N 460 -420 420 -420 {lab=y7}
N 500 -420 540 -420 {lab=VNB}
N 500 -550 500 -500 {lab=ns1}
N 500 -500 500 -450 {lab=ns1}
N 460 -260 420 -260 {lab=EN}
N 500 -260 540 -260 {lab=VNB}
N 500 -390 500 -340 {lab=ne}
N 500 -340 500 -290 {lab=ne}
N 500 -230 500 -200 {lab=VGND}
N 740 -900 700 -900 {lab=EN}
N 780 -900 820 -900 {lab=VRING}
N 780 -930 780 -960 {lab=VRING}
N 780 -870 780 -840 {lab=y1}
N 1180 -900 1140 -900 {lab=y1}
N 1220 -900 1260 -900 {lab=VRING}
N 1220 -930 1220 -960 {lab=VRING}
N 1180 -740 1140 -740 {lab=GP}
N 1220 -740 1260 -740 {lab=VRING}
N 1220 -870 1220 -820 {lab=ps2}
N 1220 -820 1220 -770 {lab=ps2}
N 1180 -580 1140 -580 {lab=GN}
N 1220 -580 1260 -580 {lab=VNB}
N 1220 -710 1220 -660 {lab=y2}
N 1220 -660 1220 -610 {lab=y2}
N 1180 -420 1140 -420 {lab=y1}
N 1220 -420 1260 -420 {lab=VNB}
N 1220 -550 1220 -500 {lab=ns2}
N 1220 -500 1220 -450 {lab=ns2}
N 1220 -390 1220 -360 {lab=VGND}
N 1460 -900 1420 -900 {lab=y2}
N 1500 -900 1540 -900 {lab=VRING}
N 1500 -930 1500 -960 {lab=VRING}
N 1460 -740 1420 -740 {lab=GP}
N 1500 -740 1540 -740 {lab=VRING}
N 1500 -870 1500 -820 {lab=ps3}
N 1500 -820 1500 -770 {lab=ps3}
N 1460 -580 1420 -580 {lab=GN}
N 1500 -580 1540 -580 {lab=VNB}
N 1500 -710 1500 -660 {lab=y3}
N 1500 -660 1500 -610 {lab=y3}
N 1460 -420 1420 -420 {lab=y2}
N 1500 -420 1540 -420 {lab=VNB}
N 1500 -550 1500 -500 {lab=ns3}
N 1500 -500 1500 -450 {lab=ns3}
N 1500 -390 1500 -360 {lab=VGND}
N 1740 -900 1700 -900 {lab=y3}
N 1780 -900 1820 -900 {lab=VRING}
N 1780 -930 1780 -960 {lab=VRING}
N 1740 -740 1700 -740 {lab=GP}
N 1780 -740 1820 -740 {lab=VRING}
N 1780 -870 1780 -820 {lab=ps4}
N 1780 -820 1780 -770 {lab=ps4}
N 1740 -580 1700 -580 {lab=GN}
N 1780 -580 1820 -580 {lab=VNB}
N 1780 -710 1780 -660 {lab=y4}
N 1780 -660 1780 -610 {lab=y4}
N 1740 -420 1700 -420 {lab=y3}
N 1780 -420 1820 -420 {lab=VNB}
N 1780 -550 1780 -500 {lab=ns4}
N 1780 -500 1780 -450 {lab=ns4}
N 1780 -390 1780 -360 {lab=VGND}
N 2020 -900 1980 -900 {lab=y4}
N 2060 -900 2100 -900 {lab=VRING}
N 2060 -930 2060 -960 {lab=VRING}
N 2020 -740 1980 -740 {lab=GP}
N 2060 -740 2100 -740 {lab=VRING}
N 2060 -870 2060 -820 {lab=ps5}
N 2060 -820 2060 -770 {lab=ps5}
N 2020 -580 1980 -580 {lab=GN}
N 2060 -580 2100 -580 {lab=VNB}
N 2060 -710 2060 -660 {lab=y5}
N 2060 -660 2060 -610 {lab=y5}
N 2020 -420 1980 -420 {lab=y4}
N 2060 -420 2100 -420 {lab=VNB}
N 2060 -550 2060 -500 {lab=ns5}
N 2060 -500 2060 -450 {lab=ns5}
N 2060 -390 2060 -360 {lab=VGND}
N 2300 -900 2260 -900 {lab=y5}
N 2340 -900 2380 -900 {lab=VRING}
N 2340 -930 2340 -960 {lab=VRING}
N 2300 -740 2260 -740 {lab=GP}
N 2340 -740 2380 -740 {lab=VRING}
N 2340 -870 2340 -820 {lab=ps6}
N 2340 -820 2340 -770 {lab=ps6}
N 2300 -580 2260 -580 {lab=GN}
N 2340 -580 2380 -580 {lab=VNB}
N 2340 -710 2340 -660 {lab=y6}
N 2340 -660 2340 -610 {lab=y6}
N 2300 -420 2260 -420 {lab=y5}
N 2340 -420 2380 -420 {lab=VNB}
N 2340 -550 2340 -500 {lab=ns6}
N 2340 -500 2340 -450 {lab=ns6}
N 2340 -390 2340 -360 {lab=VGND}
N 2580 -900 2540 -900 {lab=y6}
N 2620 -900 2660 -900 {lab=VRING}
N 2620 -930 2620 -960 {lab=VRING}
N 2580 -740 2540 -740 {lab=GP}
N 2620 -740 2660 -740 {lab=VRING}
N 2620 -870 2620 -820 {lab=ps7}
N 2620 -820 2620 -770 {lab=ps7}
N 2580 -580 2540 -580 {lab=GN}
N 2620 -580 2660 -580 {lab=VNB}
N 2620 -710 2620 -660 {lab=y7}
N 2620 -660 2620 -610 {lab=y7}
N 2580 -420 2540 -420 {lab=y6}
N 2620 -420 2660 -420 {lab=VNB}
N 2620 -550 2620 -500 {lab=ns7}
N 2620 -500 2620 -450 {lab=ns7}
N 2620 -390 2620 -360 {lab=VGND}
N 3020 -900 2980 -900 {lab=IN_N}
N 3060 -900 3100 -900 {lab=VNB}
N 3060 -930 3060 -960 {lab=IN_N}
N 3060 -870 3060 -840 {lab=VGND}
N 3300 -900 3260 -900 {lab=IN_P}
N 3340 -900 3380 -900 {lab=VRING}
N 3340 -930 3340 -960 {lab=VRING}
N 3340 -870 3340 -840 {lab=IN_P}
N 3740 -900 3700 -900 {lab=SELB}
N 3780 -900 3820 -900 {lab=VNB}
N 3780 -930 3780 -960 {lab=GN}
N 3780 -870 3780 -840 {lab=IN_N}
N 4020 -900 3980 -900 {lab=SELB_B}
N 4060 -900 4100 -900 {lab=VPB}
N 4060 -930 4060 -960 {lab=IN_N}
N 4060 -870 4060 -840 {lab=GN}
N 4300 -900 4260 -900 {lab=SELN}
N 4340 -900 4380 -900 {lab=VNB}
N 4340 -930 4340 -960 {lab=GN}
N 4340 -870 4340 -840 {lab=VGN}
N 4580 -900 4540 -900 {lab=SELN_B}
N 4620 -900 4660 -900 {lab=VPB}
N 4620 -930 4620 -960 {lab=VGN}
N 4620 -870 4620 -840 {lab=GN}
N 4860 -900 4820 -900 {lab=SELP_B}
N 4900 -900 4940 -900 {lab=VPB}
N 4900 -930 4900 -960 {lab=VRING}
N 4900 -870 4900 -840 {lab=GN}
N 5300 -900 5260 -900 {lab=SELB}
N 5340 -900 5380 -900 {lab=VNB}
N 5340 -930 5340 -960 {lab=GP}
N 5340 -870 5340 -840 {lab=IN_P}
N 5580 -900 5540 -900 {lab=SELB_B}
N 5620 -900 5660 -900 {lab=VPB}
N 5620 -930 5620 -960 {lab=IN_P}
N 5620 -870 5620 -840 {lab=GP}
N 5860 -900 5820 -900 {lab=SELP}
N 5900 -900 5940 -900 {lab=VNB}
N 5900 -930 5900 -960 {lab=GP}
N 5900 -870 5900 -840 {lab=VGP}
N 6140 -900 6100 -900 {lab=SELP_B}
N 6180 -900 6220 -900 {lab=VPB}
N 6180 -930 6180 -960 {lab=VGP}
N 6180 -870 6180 -840 {lab=GP}
N 6420 -900 6380 -900 {lab=SELN}
N 6460 -900 6500 -900 {lab=VNB}
N 6460 -930 6460 -960 {lab=GP}
N 6460 -870 6460 -840 {lab=VGND}
N 6860 -900 6820 -900 {lab=y7}
N 6900 -900 6940 -900 {lab=VRING}
N 6900 -930 6900 -960 {lab=VRING}
N 6860 -740 6820 -740 {lab=y7}
N 6900 -740 6940 -740 {lab=VNB}
N 6900 -870 6900 -820 {lab=b1}
N 6900 -820 6900 -770 {lab=b1}
N 6900 -710 6900 -680 {lab=VGND}
N 7140 -900 7100 -900 {lab=b1}
N 7180 -900 7220 -900 {lab=VRING}
N 7180 -930 7180 -960 {lab=VRING}
N 7140 -740 7100 -740 {lab=b1}
N 7180 -740 7220 -740 {lab=VNB}
N 7180 -870 7180 -820 {lab=b2}
N 7180 -820 7180 -770 {lab=b2}
N 7180 -710 7180 -680 {lab=VGND}
N 7420 -900 7380 -900 {lab=l2}
N 7460 -900 7500 -900 {lab=VPB}
N 7460 -930 7460 -960 {lab=VPWR}
N 7420 -740 7380 -740 {lab=b1}
N 7460 -740 7500 -740 {lab=VNB}
N 7460 -870 7460 -820 {lab=l1}
N 7460 -820 7460 -770 {lab=l1}
N 7460 -710 7460 -680 {lab=VGND}
N 7700 -900 7660 -900 {lab=l1}
N 7740 -900 7780 -900 {lab=VPB}
N 7740 -930 7740 -960 {lab=VPWR}
N 7700 -740 7660 -740 {lab=b2}
N 7740 -740 7780 -740 {lab=VNB}
N 7740 -870 7740 -820 {lab=l2}
N 7740 -820 7740 -770 {lab=l2}
N 7740 -710 7740 -680 {lab=VGND}
N 7980 -900 7940 -900 {lab=l2}
N 8020 -900 8060 -900 {lab=VPB}
N 8020 -930 8020 -960 {lab=VPWR}
N 7980 -740 7940 -740 {lab=l2}
N 8020 -740 8060 -740 {lab=VNB}
N 8020 -870 8020 -820 {lab=OUT}
N 8020 -820 8020 -770 {lab=OUT}
N 8020 -710 8020 -680 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 480 -900 0 0 {name=MPS1
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -740 0 0 {name=MPH1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -580 0 0 {name=MNF1
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -420 0 0 {name=MNS1
W=0.5
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -260 0 0 {name=MNE
W=0.5
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -900 0 0 {name=MPE
W=0.42
L=0.35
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MPS2
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -740 0 0 {name=MPH2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -580 0 0 {name=MNF2
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=MNS2
W=0.5
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 1480 -900 0 0 {name=MPS3
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -740 0 0 {name=MPH3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -580 0 0 {name=MNF3
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -420 0 0 {name=MNS3
W=0.5
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 1760 -900 0 0 {name=MPS4
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -740 0 0 {name=MPH4
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -580 0 0 {name=MNF4
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -420 0 0 {name=MNS4
W=0.5
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 2040 -900 0 0 {name=MPS5
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -740 0 0 {name=MPH5
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 -580 0 0 {name=MNF5
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -420 0 0 {name=MNS5
W=0.5
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 2320 -900 0 0 {name=MPS6
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 -740 0 0 {name=MPH6
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 -580 0 0 {name=MNF6
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -420 0 0 {name=MNS6
W=0.5
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 2600 -900 0 0 {name=MPS7
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -740 0 0 {name=MPH7
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -580 0 0 {name=MNF7
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -420 0 0 {name=MNS7
W=0.5
L=0.25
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 -900 0 0 {name=MDN
W=0.5
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -900 0 0 {name=MDP
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -900 0 0 {name=MGN1
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 4040 -900 0 0 {name=MGN1P
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4320 -900 0 0 {name=MGN2
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 4600 -900 0 0 {name=MGN2P
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 4880 -900 0 0 {name=MGN3
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 5320 -900 0 0 {name=MGP1
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 5600 -900 0 0 {name=MGP1P
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 5880 -900 0 0 {name=MGP2
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 6160 -900 0 0 {name=MGP2P
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 6440 -900 0 0 {name=MGP3
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 6880 -900 0 0 {name=MB1P
W=0.42
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 6880 -740 0 0 {name=MB1N
W=0.42
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 7160 -900 0 0 {name=MB2P
W=0.42
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 7160 -740 0 0 {name=MB2N
W=0.42
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 7440 -740 0 0 {name=ML1N
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 7720 -740 0 0 {name=ML2N
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 7440 -900 0 0 {name=ML1P
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 7720 -900 0 0 {name=ML2P
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 8000 -900 0 0 {name=MOP
W=1.68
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
C {sky130_fd_pr/nfet_01v8.sym} 8000 -740 0 0 {name=MON
W=0.84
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
C {devices/ipin.sym} 100 -960 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} 100 -930 0 0 {name=p2 lab=SELB}
C {devices/ipin.sym} 100 -900 0 0 {name=p3 lab=SELB_B}
C {devices/ipin.sym} 100 -870 0 0 {name=p4 lab=SELN}
C {devices/ipin.sym} 100 -840 0 0 {name=p5 lab=SELN_B}
C {devices/ipin.sym} 100 -810 0 0 {name=p6 lab=SELP}
C {devices/ipin.sym} 100 -780 0 0 {name=p7 lab=SELP_B}
C {devices/ipin.sym} 100 -750 0 0 {name=p8 lab=IN_N}
C {devices/ipin.sym} 100 -720 0 0 {name=p9 lab=IN_P}
C {devices/ipin.sym} 100 -690 0 0 {name=p10 lab=VGN}
C {devices/ipin.sym} 100 -660 0 0 {name=p11 lab=VGP}
C {devices/ipin.sym} 100 -630 0 0 {name=p12 lab=VRING}
C {devices/opin.sym} 100 -600 0 0 {name=p13 lab=OUT}
C {devices/iopin.sym} 100 -570 0 0 {name=p14 lab=VPWR}
C {devices/iopin.sym} 100 -540 0 0 {name=p15 lab=VGND}
C {devices/iopin.sym} 100 -510 0 0 {name=p16 lab=VPB}
C {devices/iopin.sym} 100 -480 0 0 {name=p17 lab=VNB}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l1 sig_type=std_logic lab=y7}
C {devices/lab_pin.sym} 540 -900 0 1 {name=l2 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 500 -960 0 0 {name=l3 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l4 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 540 -740 0 1 {name=l5 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l6 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l7 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 540 -580 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 500 -660 0 0 {name=l9 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l10 sig_type=std_logic lab=y7}
C {devices/lab_pin.sym} 540 -420 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 500 -500 0 0 {name=l12 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 -260 0 1 {name=l14 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l15 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l16 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l17 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l18 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 780 -960 0 0 {name=l19 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 780 -840 0 0 {name=l20 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1140 -900 0 0 {name=l21 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1260 -900 0 1 {name=l22 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1220 -960 0 0 {name=l23 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1140 -740 0 0 {name=l24 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1260 -740 0 1 {name=l25 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1220 -820 0 0 {name=l26 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1140 -580 0 0 {name=l27 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1260 -580 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1220 -660 0 0 {name=l29 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1140 -420 0 0 {name=l30 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l32 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l33 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1420 -900 0 0 {name=l34 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1540 -900 0 1 {name=l35 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1500 -960 0 0 {name=l36 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1420 -740 0 0 {name=l37 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1540 -740 0 1 {name=l38 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1500 -820 0 0 {name=l39 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1420 -580 0 0 {name=l40 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1540 -580 0 1 {name=l41 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1500 -660 0 0 {name=l42 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l43 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1540 -420 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1500 -500 0 0 {name=l45 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1500 -360 0 0 {name=l46 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1700 -900 0 0 {name=l47 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l48 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1780 -960 0 0 {name=l49 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1700 -740 0 0 {name=l50 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1820 -740 0 1 {name=l51 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1780 -820 0 0 {name=l52 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 1700 -580 0 0 {name=l53 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1820 -580 0 1 {name=l54 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1780 -660 0 0 {name=l55 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 1700 -420 0 0 {name=l56 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l57 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l58 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 1780 -360 0 0 {name=l59 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l60 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 2100 -900 0 1 {name=l61 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2060 -960 0 0 {name=l62 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1980 -740 0 0 {name=l63 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2100 -740 0 1 {name=l64 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2060 -820 0 0 {name=l65 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 1980 -580 0 0 {name=l66 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2100 -580 0 1 {name=l67 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2060 -660 0 0 {name=l68 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l69 sig_type=std_logic lab=y4}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l70 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2060 -500 0 0 {name=l71 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 2060 -360 0 0 {name=l72 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2260 -900 0 0 {name=l73 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 2380 -900 0 1 {name=l74 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2340 -960 0 0 {name=l75 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2260 -740 0 0 {name=l76 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2380 -740 0 1 {name=l77 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2340 -820 0 0 {name=l78 sig_type=std_logic lab=ps6}
C {devices/lab_pin.sym} 2260 -580 0 0 {name=l79 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2380 -580 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2340 -660 0 0 {name=l81 sig_type=std_logic lab=y6}
C {devices/lab_pin.sym} 2260 -420 0 0 {name=l82 sig_type=std_logic lab=y5}
C {devices/lab_pin.sym} 2380 -420 0 1 {name=l83 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2340 -500 0 0 {name=l84 sig_type=std_logic lab=ns6}
C {devices/lab_pin.sym} 2340 -360 0 0 {name=l85 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2540 -900 0 0 {name=l86 sig_type=std_logic lab=y6}
C {devices/lab_pin.sym} 2660 -900 0 1 {name=l87 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2620 -960 0 0 {name=l88 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2540 -740 0 0 {name=l89 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2660 -740 0 1 {name=l90 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 2620 -820 0 0 {name=l91 sig_type=std_logic lab=ps7}
C {devices/lab_pin.sym} 2540 -580 0 0 {name=l92 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2660 -580 0 1 {name=l93 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2620 -660 0 0 {name=l94 sig_type=std_logic lab=y7}
C {devices/lab_pin.sym} 2540 -420 0 0 {name=l95 sig_type=std_logic lab=y6}
C {devices/lab_pin.sym} 2660 -420 0 1 {name=l96 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l97 sig_type=std_logic lab=ns7}
C {devices/lab_pin.sym} 2620 -360 0 0 {name=l98 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2980 -900 0 0 {name=l99 sig_type=std_logic lab=IN_N}
C {devices/lab_pin.sym} 3100 -900 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3060 -960 0 0 {name=l101 sig_type=std_logic lab=IN_N}
C {devices/lab_pin.sym} 3060 -840 0 0 {name=l102 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3260 -900 0 0 {name=l103 sig_type=std_logic lab=IN_P}
C {devices/lab_pin.sym} 3380 -900 0 1 {name=l104 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 3340 -960 0 0 {name=l105 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 3340 -840 0 0 {name=l106 sig_type=std_logic lab=IN_P}
C {devices/lab_pin.sym} 3700 -900 0 0 {name=l107 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 3820 -900 0 1 {name=l108 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3780 -960 0 0 {name=l109 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 3780 -840 0 0 {name=l110 sig_type=std_logic lab=IN_N}
C {devices/lab_pin.sym} 3980 -900 0 0 {name=l111 sig_type=std_logic lab=SELB_B}
C {devices/lab_pin.sym} 4100 -900 0 1 {name=l112 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4060 -960 0 0 {name=l113 sig_type=std_logic lab=IN_N}
C {devices/lab_pin.sym} 4060 -840 0 0 {name=l114 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 4260 -900 0 0 {name=l115 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 4380 -900 0 1 {name=l116 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4340 -960 0 0 {name=l117 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 4340 -840 0 0 {name=l118 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 4540 -900 0 0 {name=l119 sig_type=std_logic lab=SELN_B}
C {devices/lab_pin.sym} 4660 -900 0 1 {name=l120 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4620 -960 0 0 {name=l121 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 4620 -840 0 0 {name=l122 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 4820 -900 0 0 {name=l123 sig_type=std_logic lab=SELP_B}
C {devices/lab_pin.sym} 4940 -900 0 1 {name=l124 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4900 -960 0 0 {name=l125 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 4900 -840 0 0 {name=l126 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 5260 -900 0 0 {name=l127 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 5380 -900 0 1 {name=l128 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5340 -960 0 0 {name=l129 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 5340 -840 0 0 {name=l130 sig_type=std_logic lab=IN_P}
C {devices/lab_pin.sym} 5540 -900 0 0 {name=l131 sig_type=std_logic lab=SELB_B}
C {devices/lab_pin.sym} 5660 -900 0 1 {name=l132 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5620 -960 0 0 {name=l133 sig_type=std_logic lab=IN_P}
C {devices/lab_pin.sym} 5620 -840 0 0 {name=l134 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 5820 -900 0 0 {name=l135 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 5940 -900 0 1 {name=l136 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5900 -960 0 0 {name=l137 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 5900 -840 0 0 {name=l138 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 6100 -900 0 0 {name=l139 sig_type=std_logic lab=SELP_B}
C {devices/lab_pin.sym} 6220 -900 0 1 {name=l140 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 6180 -960 0 0 {name=l141 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 6180 -840 0 0 {name=l142 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 6380 -900 0 0 {name=l143 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 6500 -900 0 1 {name=l144 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 6460 -960 0 0 {name=l145 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 6460 -840 0 0 {name=l146 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 6820 -900 0 0 {name=l147 sig_type=std_logic lab=y7}
C {devices/lab_pin.sym} 6940 -900 0 1 {name=l148 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 6900 -960 0 0 {name=l149 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 6820 -740 0 0 {name=l150 sig_type=std_logic lab=y7}
C {devices/lab_pin.sym} 6940 -740 0 1 {name=l151 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 6900 -820 0 0 {name=l152 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 6900 -680 0 0 {name=l153 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 7100 -900 0 0 {name=l154 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 7220 -900 0 1 {name=l155 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 7180 -960 0 0 {name=l156 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 7100 -740 0 0 {name=l157 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 7220 -740 0 1 {name=l158 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7180 -820 0 0 {name=l159 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 7180 -680 0 0 {name=l160 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 7380 -900 0 0 {name=l161 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 7500 -900 0 1 {name=l162 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 7460 -960 0 0 {name=l163 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7380 -740 0 0 {name=l164 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 7500 -740 0 1 {name=l165 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7460 -820 0 0 {name=l166 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 7460 -680 0 0 {name=l167 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 7660 -900 0 0 {name=l168 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 7780 -900 0 1 {name=l169 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 7740 -960 0 0 {name=l170 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7660 -740 0 0 {name=l171 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 7780 -740 0 1 {name=l172 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7740 -820 0 0 {name=l173 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 7740 -680 0 0 {name=l174 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 7940 -900 0 0 {name=l175 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 8060 -900 0 1 {name=l176 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 8020 -960 0 0 {name=l177 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7940 -740 0 0 {name=l178 sig_type=std_logic lab=l2}
C {devices/lab_pin.sym} 8060 -740 0 1 {name=l179 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 8020 -820 0 0 {name=l180 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 8020 -680 0 0 {name=l181 sig_type=std_logic lab=VGND}
