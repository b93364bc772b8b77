v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/monitor/monitor.sch
* Temperature and process monitor: bias, two rings, MODE decoder
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 80 -1020 0 0 0.5 0.5 {}
T {Bias} 340 -1040 0 0 0.5 0.5 {}
T {PTAT ring and constant-current ring} 1020 -1040 0 0 0.5 0.5 {}
T {MODE decoder} 2220 -1040 0 0 0.5 0.5 {}
T {PTAT ring runs in MODE both only} 5460 -1040 0 0 0.5 0.5 {}
T {Ring supply bleed} 6460 -1040 0 0 0.5 0.5 {}
N 2340 -900 2300 -900 {lab=MODE_N}
N 2380 -900 2420 -900 {lab=VPB}
N 2380 -930 2380 -960 {lab=VPWR}
N 2340 -740 2300 -740 {lab=MODE_N}
N 2380 -740 2420 -740 {lab=VNB}
N 2380 -870 2380 -820 {lab=mn_b}
N 2380 -820 2380 -770 {lab=mn_b}
N 2380 -710 2380 -680 {lab=VGND}
N 2620 -900 2580 -900 {lab=MODE_P}
N 2660 -900 2700 -900 {lab=VPB}
N 2660 -930 2660 -960 {lab=VPWR}
N 2620 -740 2580 -740 {lab=MODE_P}
N 2660 -740 2700 -740 {lab=VNB}
N 2660 -870 2660 -820 {lab=mp_b}
N 2660 -820 2660 -770 {lab=mp_b}
N 2660 -710 2660 -680 {lab=VGND}
N 2900 -900 2860 -900 {lab=mn_b}
N 2940 -900 2980 -900 {lab=VPB}
N 2940 -930 2940 -960 {lab=VPWR}
N 2900 -740 2860 -740 {lab=MODE_P}
N 2940 -740 2980 -740 {lab=VPB}
N 2940 -870 2940 -820 {lab=mxnm}
N 2940 -820 2940 -770 {lab=mxnm}
N 2900 -580 2860 -580 {lab=mn_b}
N 2940 -580 2980 -580 {lab=VNB}
N 2940 -710 2940 -660 {lab=SELN}
N 2940 -660 2940 -610 {lab=SELN}
N 2940 -550 2940 -520 {lab=VGND}
N 3180 -900 3140 -900 {lab=MODE_P}
N 3220 -900 3260 -900 {lab=VNB}
N 3220 -930 3220 -960 {lab=SELN}
N 3220 -870 3220 -840 {lab=VGND}
N 3460 -900 3420 -900 {lab=SELN}
N 3500 -900 3540 -900 {lab=VPB}
N 3500 -930 3500 -960 {lab=VPWR}
N 3460 -740 3420 -740 {lab=SELN}
N 3500 -740 3540 -740 {lab=VNB}
N 3500 -870 3500 -820 {lab=SELN_B}
N 3500 -820 3500 -770 {lab=SELN_B}
N 3500 -710 3500 -680 {lab=VGND}
N 3740 -900 3700 -900 {lab=mp_b}
N 3780 -900 3820 -900 {lab=VPB}
N 3780 -930 3780 -960 {lab=VPWR}
N 3740 -740 3700 -740 {lab=MODE_N}
N 3780 -740 3820 -740 {lab=VPB}
N 3780 -870 3780 -820 {lab=mxpm}
N 3780 -820 3780 -770 {lab=mxpm}
N 3740 -580 3700 -580 {lab=mp_b}
N 3780 -580 3820 -580 {lab=VNB}
N 3780 -710 3780 -660 {lab=SELP}
N 3780 -660 3780 -610 {lab=SELP}
N 3780 -550 3780 -520 {lab=VGND}
N 4020 -900 3980 -900 {lab=MODE_N}
N 4060 -900 4100 -900 {lab=VNB}
N 4060 -930 4060 -960 {lab=SELP}
N 4060 -870 4060 -840 {lab=VGND}
N 4300 -900 4260 -900 {lab=SELP}
N 4340 -900 4380 -900 {lab=VPB}
N 4340 -930 4340 -960 {lab=VPWR}
N 4300 -740 4260 -740 {lab=SELP}
N 4340 -740 4380 -740 {lab=VNB}
N 4340 -870 4340 -820 {lab=SELP_B}
N 4340 -820 4340 -770 {lab=SELP_B}
N 4340 -710 4340 -680 {lab=VGND}
N 4580 -900 4540 -900 {lab=SELN}
N 4620 -900 4660 -900 {lab=VPB}
N 4620 -930 4620 -960 {lab=VPWR}
N 4580 -740 4540 -740 {lab=SELP}
N 4620 -740 4660 -740 {lab=VPB}
N 4620 -870 4620 -820 {lab=mxbm}
N 4620 -820 4620 -770 {lab=mxbm}
N 4580 -580 4540 -580 {lab=SELN}
N 4620 -580 4660 -580 {lab=VNB}
N 4620 -710 4620 -660 {lab=SELB}
N 4620 -660 4620 -610 {lab=SELB}
N 4620 -550 4620 -520 {lab=VGND}
N 4860 -900 4820 -900 {lab=SELP}
N 4900 -900 4940 -900 {lab=VNB}
N 4900 -930 4900 -960 {lab=SELB}
N 4900 -870 4900 -840 {lab=VGND}
N 5140 -900 5100 -900 {lab=SELB}
N 5180 -900 5220 -900 {lab=VPB}
N 5180 -930 5180 -960 {lab=VPWR}
N 5140 -740 5100 -740 {lab=SELB}
N 5180 -740 5220 -740 {lab=VNB}
N 5180 -870 5180 -820 {lab=SELB_B}
N 5180 -820 5180 -770 {lab=SELB_B}
N 5180 -710 5180 -680 {lab=VGND}
N 5580 -900 5540 -900 {lab=EN}
N 5620 -900 5660 -900 {lab=VPB}
N 5620 -930 5620 -960 {lab=VPWR}
N 5580 -740 5540 -740 {lab=EN}
N 5620 -740 5660 -740 {lab=VNB}
N 5620 -870 5620 -820 {lab=enp_b}
N 5620 -820 5620 -770 {lab=enp_b}
N 5580 -580 5540 -580 {lab=SELB}
N 5620 -580 5660 -580 {lab=VNB}
N 5620 -710 5620 -660 {lab=anm}
N 5620 -660 5620 -610 {lab=anm}
N 5620 -550 5620 -520 {lab=VGND}
N 5860 -900 5820 -900 {lab=SELB}
N 5900 -900 5940 -900 {lab=VPB}
N 5900 -930 5900 -960 {lab=VPWR}
N 5900 -870 5900 -840 {lab=enp_b}
N 6140 -900 6100 -900 {lab=enp_b}
N 6180 -900 6220 -900 {lab=VPB}
N 6180 -930 6180 -960 {lab=VPWR}
N 6140 -740 6100 -740 {lab=enp_b}
N 6180 -740 6220 -740 {lab=VNB}
N 6180 -870 6180 -820 {lab=ENP}
N 6180 -820 6180 -770 {lab=ENP}
N 6180 -710 6180 -680 {lab=VGND}
N 6600 -900 6560 -900 {lab=VNB}
N 6620 -930 6620 -960 {lab=VRING}
N 6620 -870 6620 -840 {lab=VGND}
C {monitor_bias/monitor_bias.sym} 600 -700 0 0 {name=XBIAS}
C {monitor_ring/monitor_ring.sym} 1280 -700 0 0 {name=XRP}
C {monitor_ring/monitor_ring.sym} 1800 -700 0 0 {name=XRC}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -900 0 0 {name=MINP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -740 0 0 {name=MINN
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 -900 0 0 {name=MIPP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -740 0 0 {name=MIPN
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
C {sky130_fd_pr/pfet_01v8.sym} 2920 -900 0 0 {name=MXNPA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -740 0 0 {name=MXNPB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -580 0 0 {name=MXNNA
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
C {sky130_fd_pr/nfet_01v8.sym} 3200 -900 0 0 {name=MXNNB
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
C {sky130_fd_pr/pfet_01v8.sym} 3480 -900 0 0 {name=MIN2P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -740 0 0 {name=MIN2N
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
C {sky130_fd_pr/pfet_01v8.sym} 3760 -900 0 0 {name=MXPPA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -740 0 0 {name=MXPPB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -580 0 0 {name=MXPNA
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
C {sky130_fd_pr/nfet_01v8.sym} 4040 -900 0 0 {name=MXPNB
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
C {sky130_fd_pr/pfet_01v8.sym} 4320 -900 0 0 {name=MIP2P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -740 0 0 {name=MIP2N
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
C {sky130_fd_pr/pfet_01v8.sym} 4600 -900 0 0 {name=MXBPA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -740 0 0 {name=MXBPB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -580 0 0 {name=MXBNA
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
C {sky130_fd_pr/nfet_01v8.sym} 4880 -900 0 0 {name=MXBNB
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
C {sky130_fd_pr/pfet_01v8.sym} 5160 -900 0 0 {name=MIB2P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5160 -740 0 0 {name=MIB2N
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
C {sky130_fd_pr/pfet_01v8.sym} 5600 -900 0 0 {name=MAPA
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5880 -900 0 0 {name=MAPB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -740 0 0 {name=MANA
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
C {sky130_fd_pr/nfet_01v8.sym} 5600 -580 0 0 {name=MANB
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
C {sky130_fd_pr/pfet_01v8.sym} 6160 -900 0 0 {name=MIAP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6160 -740 0 0 {name=MIAN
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
C {sky130_fd_pr/res_xhigh_po.sym} 6620 -900 2 1 {name=RBL
W=0.35
L=95
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {devices/ipin.sym} 100 -960 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} 100 -930 0 0 {name=p2 lab=MODE_N}
C {devices/ipin.sym} 100 -900 0 0 {name=p3 lab=MODE_P}
C {devices/opin.sym} 100 -870 0 0 {name=p4 lab=OUT_PTAT}
C {devices/opin.sym} 100 -840 0 0 {name=p5 lab=OUT_CONST}
C {devices/iopin.sym} 100 -810 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} 100 -780 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} 100 -750 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} 100 -720 0 0 {name=p9 lab=VNB}
C {devices/lab_pin.sym} 720 -760 0 1 {name=l1 sig_type=std_logic lab=IPTAT_N}
C {devices/lab_pin.sym} 720 -740 0 1 {name=l2 sig_type=std_logic lab=IPTAT_P}
C {devices/lab_pin.sym} 720 -720 0 1 {name=l3 sig_type=std_logic lab=ICONST_N}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l4 sig_type=std_logic lab=ICONST_P}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l5 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 720 -660 0 1 {name=l6 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 720 -640 0 1 {name=l7 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 580 -820 0 0 {name=l8 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l9 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 -820 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1160 -800 0 0 {name=l12 sig_type=std_logic lab=ENP}
C {devices/lab_pin.sym} 1160 -780 0 0 {name=l13 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1160 -760 0 0 {name=l14 sig_type=std_logic lab=SELB_B}
C {devices/lab_pin.sym} 1160 -740 0 0 {name=l15 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 1160 -720 0 0 {name=l16 sig_type=std_logic lab=SELN_B}
C {devices/lab_pin.sym} 1160 -700 0 0 {name=l17 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 1160 -680 0 0 {name=l18 sig_type=std_logic lab=SELP_B}
C {devices/lab_pin.sym} 1160 -660 0 0 {name=l19 sig_type=std_logic lab=IPTAT_N}
C {devices/lab_pin.sym} 1160 -640 0 0 {name=l20 sig_type=std_logic lab=IPTAT_P}
C {devices/lab_pin.sym} 1160 -620 0 0 {name=l21 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l22 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1160 -580 0 0 {name=l23 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1400 -800 0 1 {name=l24 sig_type=std_logic lab=OUT_PTAT}
C {devices/lab_pin.sym} 1260 -860 0 0 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1260 -540 0 0 {name=l26 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1300 -860 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1300 -540 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l29 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1680 -780 0 0 {name=l30 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1680 -760 0 0 {name=l31 sig_type=std_logic lab=SELB_B}
C {devices/lab_pin.sym} 1680 -740 0 0 {name=l32 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 1680 -720 0 0 {name=l33 sig_type=std_logic lab=SELN_B}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l34 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 1680 -680 0 0 {name=l35 sig_type=std_logic lab=SELP_B}
C {devices/lab_pin.sym} 1680 -660 0 0 {name=l36 sig_type=std_logic lab=ICONST_N}
C {devices/lab_pin.sym} 1680 -640 0 0 {name=l37 sig_type=std_logic lab=ICONST_P}
C {devices/lab_pin.sym} 1680 -620 0 0 {name=l38 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l39 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1680 -580 0 0 {name=l40 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l41 sig_type=std_logic lab=OUT_CONST}
C {devices/lab_pin.sym} 1780 -860 0 0 {name=l42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l43 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1820 -860 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1820 -540 0 1 {name=l45 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2300 -900 0 0 {name=l46 sig_type=std_logic lab=MODE_N}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l47 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2380 -960 0 0 {name=l48 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2300 -740 0 0 {name=l49 sig_type=std_logic lab=MODE_N}
C {devices/lab_pin.sym} 2420 -740 0 1 {name=l50 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2380 -820 0 0 {name=l51 sig_type=std_logic lab=mn_b}
C {devices/lab_pin.sym} 2380 -680 0 0 {name=l52 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2580 -900 0 0 {name=l53 sig_type=std_logic lab=MODE_P}
C {devices/lab_pin.sym} 2700 -900 0 1 {name=l54 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2660 -960 0 0 {name=l55 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2580 -740 0 0 {name=l56 sig_type=std_logic lab=MODE_P}
C {devices/lab_pin.sym} 2700 -740 0 1 {name=l57 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2660 -820 0 0 {name=l58 sig_type=std_logic lab=mp_b}
C {devices/lab_pin.sym} 2660 -680 0 0 {name=l59 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2860 -900 0 0 {name=l60 sig_type=std_logic lab=mn_b}
C {devices/lab_pin.sym} 2980 -900 0 1 {name=l61 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2940 -960 0 0 {name=l62 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2860 -740 0 0 {name=l63 sig_type=std_logic lab=MODE_P}
C {devices/lab_pin.sym} 2980 -740 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2940 -820 0 0 {name=l65 sig_type=std_logic lab=mxnm}
C {devices/lab_pin.sym} 2860 -580 0 0 {name=l66 sig_type=std_logic lab=mn_b}
C {devices/lab_pin.sym} 2980 -580 0 1 {name=l67 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2940 -660 0 0 {name=l68 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 2940 -520 0 0 {name=l69 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3140 -900 0 0 {name=l70 sig_type=std_logic lab=MODE_P}
C {devices/lab_pin.sym} 3260 -900 0 1 {name=l71 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3220 -960 0 0 {name=l72 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 3220 -840 0 0 {name=l73 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3420 -900 0 0 {name=l74 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 3540 -900 0 1 {name=l75 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3500 -960 0 0 {name=l76 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3420 -740 0 0 {name=l77 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 3540 -740 0 1 {name=l78 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3500 -820 0 0 {name=l79 sig_type=std_logic lab=SELN_B}
C {devices/lab_pin.sym} 3500 -680 0 0 {name=l80 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3700 -900 0 0 {name=l81 sig_type=std_logic lab=mp_b}
C {devices/lab_pin.sym} 3820 -900 0 1 {name=l82 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3780 -960 0 0 {name=l83 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3700 -740 0 0 {name=l84 sig_type=std_logic lab=MODE_N}
C {devices/lab_pin.sym} 3820 -740 0 1 {name=l85 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3780 -820 0 0 {name=l86 sig_type=std_logic lab=mxpm}
C {devices/lab_pin.sym} 3700 -580 0 0 {name=l87 sig_type=std_logic lab=mp_b}
C {devices/lab_pin.sym} 3820 -580 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3780 -660 0 0 {name=l89 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 3780 -520 0 0 {name=l90 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3980 -900 0 0 {name=l91 sig_type=std_logic lab=MODE_N}
C {devices/lab_pin.sym} 4100 -900 0 1 {name=l92 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4060 -960 0 0 {name=l93 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 4060 -840 0 0 {name=l94 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4260 -900 0 0 {name=l95 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 4380 -900 0 1 {name=l96 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4340 -960 0 0 {name=l97 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4260 -740 0 0 {name=l98 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 4380 -740 0 1 {name=l99 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4340 -820 0 0 {name=l100 sig_type=std_logic lab=SELP_B}
C {devices/lab_pin.sym} 4340 -680 0 0 {name=l101 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4540 -900 0 0 {name=l102 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 4660 -900 0 1 {name=l103 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4620 -960 0 0 {name=l104 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4540 -740 0 0 {name=l105 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 4660 -740 0 1 {name=l106 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4620 -820 0 0 {name=l107 sig_type=std_logic lab=mxbm}
C {devices/lab_pin.sym} 4540 -580 0 0 {name=l108 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 4660 -580 0 1 {name=l109 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4620 -660 0 0 {name=l110 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 4620 -520 0 0 {name=l111 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4820 -900 0 0 {name=l112 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 4940 -900 0 1 {name=l113 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4900 -960 0 0 {name=l114 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 4900 -840 0 0 {name=l115 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5100 -900 0 0 {name=l116 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 5220 -900 0 1 {name=l117 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5180 -960 0 0 {name=l118 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5100 -740 0 0 {name=l119 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 5220 -740 0 1 {name=l120 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5180 -820 0 0 {name=l121 sig_type=std_logic lab=SELB_B}
C {devices/lab_pin.sym} 5180 -680 0 0 {name=l122 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5540 -900 0 0 {name=l123 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 5660 -900 0 1 {name=l124 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5620 -960 0 0 {name=l125 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5540 -740 0 0 {name=l126 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 5660 -740 0 1 {name=l127 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5620 -820 0 0 {name=l128 sig_type=std_logic lab=enp_b}
C {devices/lab_pin.sym} 5540 -580 0 0 {name=l129 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 5660 -580 0 1 {name=l130 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5620 -660 0 0 {name=l131 sig_type=std_logic lab=anm}
C {devices/lab_pin.sym} 5620 -520 0 0 {name=l132 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5820 -900 0 0 {name=l133 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 5940 -900 0 1 {name=l134 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5900 -960 0 0 {name=l135 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5900 -840 0 0 {name=l136 sig_type=std_logic lab=enp_b}
C {devices/lab_pin.sym} 6100 -900 0 0 {name=l137 sig_type=std_logic lab=enp_b}
C {devices/lab_pin.sym} 6220 -900 0 1 {name=l138 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 6180 -960 0 0 {name=l139 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 6100 -740 0 0 {name=l140 sig_type=std_logic lab=enp_b}
C {devices/lab_pin.sym} 6220 -740 0 1 {name=l141 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 6180 -820 0 0 {name=l142 sig_type=std_logic lab=ENP}
C {devices/lab_pin.sym} 6180 -680 0 0 {name=l143 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 6560 -900 0 0 {name=l144 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 6620 -960 0 0 {name=l145 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 6620 -840 0 0 {name=l146 sig_type=std_logic lab=VGND}
