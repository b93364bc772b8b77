v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* cells/monitor_bias/monitor_bias.sch
* Monitor bias: PTAT and constant currents, ring supply, drives
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 80 -1020 0 0 0.5 0.5 {}
T {PTAT core} 340 -1040 0 0 0.5 0.5 {}
T {Cascode biases} 1060 -1040 0 0 0.5 0.5 {}
T {Start-up} 1780 -1040 0 0 0.5 0.5 {}
T {NMOS copy source} 2780 -1040 0 0 0.5 0.5 {}
T {CTAT loop: Vgs of MA across RC} 3220 -1040 0 0 0.5 0.5 {}
T {PTAT outputs} 4220 -1040 0 0 0.5 0.5 {}
T {Constant-current outputs} 4940 -1040 0 0 0.5 0.5 {}
T {Ring supply reference and regulator} 6500 -1040 0 0 0.5 0.5 {}
T {Drives: constant current in res_xhigh_po} 8620 -1040 0 0 0.5 0.5 {}
N 460 -900 420 -900 {lab=VPG}
N 500 -900 540 -900 {lab=VPB}
N 500 -930 500 -960 {lab=VPWR}
N 460 -740 420 -740 {lab=VBPC}
N 500 -740 540 -740 {lab=VPB}
N 500 -870 500 -820 {lab=pa}
N 500 -820 500 -770 {lab=pa}
N 460 -580 420 -580 {lab=na}
N 500 -580 540 -580 {lab=VNB}
N 500 -710 500 -660 {lab=na}
N 500 -660 500 -610 {lab=na}
N 500 -550 500 -520 {lab=VGND}
N 740 -900 700 -900 {lab=VPG}
N 780 -900 820 -900 {lab=VPB}
N 780 -930 780 -960 {lab=VPWR}
N 740 -740 700 -740 {lab=VBPC}
N 780 -740 820 -740 {lab=VPB}
N 780 -870 780 -820 {lab=pb}
N 780 -820 780 -770 {lab=pb}
N 740 -580 700 -580 {lab=VBNC}
N 780 -580 820 -580 {lab=VNB}
N 780 -710 780 -660 {lab=VPG}
N 780 -660 780 -610 {lab=VPG}
N 740 -420 700 -420 {lab=na}
N 780 -420 820 -420 {lab=VNB}
N 780 -550 780 -500 {lab=nb}
N 780 -500 780 -450 {lab=nb}
N 760 -260 720 -260 {lab=VNB}
N 780 -390 780 -340 {lab=nr}
N 780 -340 780 -290 {lab=nr}
N 780 -230 780 -200 {lab=VGND}
N 1180 -900 1140 -900 {lab=VBPC}
N 1220 -900 1260 -900 {lab=VPB}
N 1220 -930 1220 -960 {lab=VPWR}
N 1180 -740 1140 -740 {lab=na}
N 1220 -740 1260 -740 {lab=VNB}
N 1220 -870 1220 -820 {lab=VBPC}
N 1220 -820 1220 -770 {lab=VBPC}
N 1220 -710 1220 -680 {lab=VGND}
N 1460 -900 1420 -900 {lab=VPG}
N 1500 -900 1540 -900 {lab=VPB}
N 1500 -930 1500 -960 {lab=VPWR}
N 1460 -740 1420 -740 {lab=VBPC}
N 1500 -740 1540 -740 {lab=VPB}
N 1500 -870 1500 -820 {lab=py}
N 1500 -820 1500 -770 {lab=py}
N 1460 -580 1420 -580 {lab=VBNC}
N 1500 -580 1540 -580 {lab=VNB}
N 1500 -710 1500 -660 {lab=VBNC}
N 1500 -660 1500 -610 {lab=VBNC}
N 1460 -420 1420 -420 {lab=ny}
N 1500 -420 1540 -420 {lab=VNB}
N 1500 -550 1500 -500 {lab=ny}
N 1500 -500 1500 -450 {lab=ny}
N 1500 -390 1500 -360 {lab=VGND}
N 1900 -900 1860 -900 {lab=VGND}
N 1940 -900 1980 -900 {lab=VPB}
N 1940 -930 1940 -960 {lab=VPWR}
N 1900 -740 1860 -740 {lab=VGND}
N 1940 -740 1980 -740 {lab=VPB}
N 1940 -870 1940 -820 {lab=su1}
N 1940 -820 1940 -770 {lab=su1}
N 1900 -580 1860 -580 {lab=VGND}
N 1940 -580 1980 -580 {lab=VPB}
N 1940 -710 1940 -660 {lab=su2}
N 1940 -660 1940 -610 {lab=su2}
N 1900 -420 1860 -420 {lab=na}
N 1940 -420 1980 -420 {lab=VNB}
N 1940 -550 1940 -500 {lab=SU}
N 1940 -500 1940 -450 {lab=SU}
N 1940 -390 1940 -360 {lab=VGND}
N 2180 -900 2140 -900 {lab=SU}
N 2220 -900 2260 -900 {lab=VNB}
N 2220 -930 2220 -960 {lab=VPG}
N 2220 -870 2220 -840 {lab=VGND}
N 2460 -900 2420 -900 {lab=SU}
N 2500 -900 2540 -900 {lab=VNB}
N 2500 -930 2500 -960 {lab=VBPC}
N 2500 -870 2500 -840 {lab=VGND}
N 2900 -900 2860 -900 {lab=VPG}
N 2940 -900 2980 -900 {lab=VPB}
N 2940 -930 2940 -960 {lab=VPWR}
N 2900 -740 2860 -740 {lab=VBPC}
N 2940 -740 2980 -740 {lab=VPB}
N 2940 -870 2940 -820 {lab=pd}
N 2940 -820 2940 -770 {lab=pd}
N 2900 -580 2860 -580 {lab=ND}
N 2940 -580 2980 -580 {lab=VNB}
N 2940 -710 2940 -660 {lab=ND}
N 2940 -660 2940 -610 {lab=ND}
N 2940 -550 2940 -520 {lab=VGND}
N 3340 -900 3300 -900 {lab=VPG}
N 3380 -900 3420 -900 {lab=VPB}
N 3380 -930 3380 -960 {lab=VPWR}
N 3340 -740 3300 -740 {lab=VBPC}
N 3380 -740 3420 -740 {lab=VPB}
N 3380 -870 3380 -820 {lab=pe}
N 3380 -820 3380 -770 {lab=pe}
N 3340 -580 3300 -580 {lab=cx}
N 3380 -580 3420 -580 {lab=VNB}
N 3380 -710 3380 -660 {lab=cy}
N 3380 -660 3380 -610 {lab=cy}
N 3380 -550 3380 -520 {lab=VGND}
N 3620 -900 3580 -900 {lab=VPC}
N 3660 -900 3700 -900 {lab=VPB}
N 3660 -930 3660 -960 {lab=VPWR}
N 3620 -740 3580 -740 {lab=VBPC}
N 3660 -740 3700 -740 {lab=VPB}
N 3660 -870 3660 -820 {lab=pc}
N 3660 -820 3660 -770 {lab=pc}
N 3620 -580 3580 -580 {lab=cy}
N 3660 -580 3700 -580 {lab=VNB}
N 3660 -710 3660 -660 {lab=VPC}
N 3660 -660 3660 -610 {lab=VPC}
N 3640 -420 3600 -420 {lab=VNB}
N 3660 -550 3660 -500 {lab=cx}
N 3660 -500 3660 -450 {lab=cx}
N 3660 -390 3660 -360 {lab=VGND}
N 3900 -900 3860 -900 {lab=cy}
N 3940 -900 3980 -900 {lab=VNB}
N 3940 -930 3940 -960 {lab=VGND}
N 3940 -870 3940 -840 {lab=VGND}
N 4340 -900 4300 -900 {lab=VPG}
N 4380 -900 4420 -900 {lab=VPB}
N 4380 -930 4380 -960 {lab=VPWR}
N 4340 -740 4300 -740 {lab=VBPC}
N 4380 -740 4420 -740 {lab=VPB}
N 4380 -870 4380 -820 {lab=po1}
N 4380 -820 4380 -770 {lab=po1}
N 4380 -710 4380 -680 {lab=IPTAT_N}
N 4620 -900 4580 -900 {lab=ND}
N 4660 -900 4700 -900 {lab=VNB}
N 4660 -930 4660 -960 {lab=IPTAT_P}
N 4660 -870 4660 -840 {lab=VGND}
N 5060 -900 5020 -900 {lab=VPG}
N 5100 -900 5140 -900 {lab=VPB}
N 5100 -930 5100 -960 {lab=VPWR}
N 5060 -740 5020 -740 {lab=VBPC}
N 5100 -740 5140 -740 {lab=VPB}
N 5100 -870 5100 -820 {lab=po2}
N 5100 -820 5100 -770 {lab=po2}
N 5100 -710 5100 -680 {lab=ICONST_N}
N 5340 -900 5300 -900 {lab=VPC}
N 5380 -900 5420 -900 {lab=VPB}
N 5380 -930 5380 -960 {lab=VPWR}
N 5340 -740 5300 -740 {lab=VBPC}
N 5380 -740 5420 -740 {lab=VPB}
N 5380 -870 5380 -820 {lab=po3}
N 5380 -820 5380 -770 {lab=po3}
N 5380 -710 5380 -680 {lab=ICONST_N}
N 5620 -900 5580 -900 {lab=VPG}
N 5660 -900 5700 -900 {lab=VPB}
N 5660 -930 5660 -960 {lab=VPWR}
N 5620 -740 5580 -740 {lab=VBPC}
N 5660 -740 5700 -740 {lab=VPB}
N 5660 -870 5660 -820 {lab=po4}
N 5660 -820 5660 -770 {lab=po4}
N 5620 -580 5580 -580 {lab=NK}
N 5660 -580 5700 -580 {lab=VNB}
N 5660 -710 5660 -660 {lab=NK}
N 5660 -660 5660 -610 {lab=NK}
N 5660 -550 5660 -520 {lab=VGND}
N 5900 -900 5860 -900 {lab=VPC}
N 5940 -900 5980 -900 {lab=VPB}
N 5940 -930 5940 -960 {lab=VPWR}
N 5900 -740 5860 -740 {lab=VBPC}
N 5940 -740 5980 -740 {lab=VPB}
N 5940 -870 5940 -820 {lab=po5}
N 5940 -820 5940 -770 {lab=po5}
N 5940 -710 5940 -680 {lab=NK}
N 6180 -900 6140 -900 {lab=NK}
N 6220 -900 6260 -900 {lab=VNB}
N 6220 -930 6220 -960 {lab=ICONST_P}
N 6220 -870 6220 -840 {lab=VGND}
N 6620 -900 6580 -900 {lab=VPG}
N 6660 -900 6700 -900 {lab=VPB}
N 6660 -930 6660 -960 {lab=VPWR}
N 6620 -740 6580 -740 {lab=VBPC}
N 6660 -740 6700 -740 {lab=VPB}
N 6660 -870 6660 -820 {lab=pr}
N 6660 -820 6660 -770 {lab=pr}
N 6640 -580 6600 -580 {lab=VNB}
N 6660 -710 6660 -660 {lab=VREF}
N 6660 -660 6660 -610 {lab=VREF}
N 6660 -550 6660 -520 {lab=VGND}
N 6900 -900 6860 -900 {lab=VPC}
N 6940 -900 6980 -900 {lab=VPB}
N 6940 -930 6940 -960 {lab=VPWR}
N 6900 -740 6860 -740 {lab=VBPC}
N 6940 -740 6980 -740 {lab=VPB}
N 6940 -870 6940 -820 {lab=pr2}
N 6940 -820 6940 -770 {lab=pr2}
N 6940 -710 6940 -680 {lab=VREF}
N 7180 -900 7140 -900 {lab=oa}
N 7220 -900 7260 -900 {lab=VPB}
N 7220 -930 7220 -960 {lab=VPWR}
N 7180 -740 7140 -740 {lab=FB}
N 7220 -740 7260 -740 {lab=VNB}
N 7220 -870 7220 -820 {lab=oa}
N 7220 -820 7220 -770 {lab=oa}
N 7180 -580 7140 -580 {lab=ND}
N 7220 -580 7260 -580 {lab=VNB}
N 7220 -710 7220 -660 {lab=tail}
N 7220 -660 7220 -610 {lab=tail}
N 7220 -550 7220 -520 {lab=VGND}
N 7460 -900 7420 -900 {lab=oa}
N 7500 -900 7540 -900 {lab=VPB}
N 7500 -930 7500 -960 {lab=VPWR}
N 7460 -740 7420 -740 {lab=VREF}
N 7500 -740 7540 -740 {lab=VNB}
N 7500 -870 7500 -820 {lab=PG}
N 7500 -820 7500 -770 {lab=PG}
N 7500 -710 7500 -680 {lab=tail}
N 7740 -900 7700 -900 {lab=PG}
N 7780 -900 7820 -900 {lab=VPB}
N 7780 -930 7780 -960 {lab=VPWR}
N 7760 -740 7720 -740 {lab=VNB}
N 7780 -870 7780 -820 {lab=VRING}
N 7780 -820 7780 -770 {lab=VRING}
N 7760 -580 7720 -580 {lab=VNB}
N 7780 -710 7780 -660 {lab=FB}
N 7780 -660 7780 -610 {lab=FB}
N 7780 -550 7780 -520 {lab=VGND}
N 8020 -900 7980 -900 {lab=PG}
N 8060 -900 8100 -900 {lab=VPB}
N 8060 -930 8060 -960 {lab=VPWR}
N 8060 -870 8060 -840 {lab=VPWR}
N 8300 -900 8260 -900 {lab=VRING}
N 8340 -900 8380 -900 {lab=VNB}
N 8340 -930 8340 -960 {lab=VGND}
N 8340 -870 8340 -840 {lab=VGND}
N 8740 -900 8700 -900 {lab=VPG}
N 8780 -900 8820 -900 {lab=VPB}
N 8780 -930 8780 -960 {lab=VPWR}
N 8740 -740 8700 -740 {lab=VBPC}
N 8780 -740 8820 -740 {lab=VPB}
N 8780 -870 8780 -820 {lab=pg1}
N 8780 -820 8780 -770 {lab=pg1}
N 8760 -580 8720 -580 {lab=VNB}
N 8780 -710 8780 -660 {lab=VGN}
N 8780 -660 8780 -610 {lab=VGN}
N 8780 -550 8780 -520 {lab=VGND}
N 9020 -900 8980 -900 {lab=VPC}
N 9060 -900 9100 -900 {lab=VPB}
N 9060 -930 9060 -960 {lab=VPWR}
N 9020 -740 8980 -740 {lab=VBPC}
N 9060 -740 9100 -740 {lab=VPB}
N 9060 -870 9060 -820 {lab=pg2}
N 9060 -820 9060 -770 {lab=pg2}
N 9060 -710 9060 -680 {lab=VGN}
N 9320 -900 9280 -900 {lab=VNB}
N 9340 -930 9340 -960 {lab=VRING}
N 9300 -740 9260 -740 {lab=NK}
N 9340 -740 9380 -740 {lab=VNB}
N 9340 -870 9340 -820 {lab=VGP}
N 9340 -820 9340 -770 {lab=VGP}
N 9340 -710 9340 -680 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -900 0 0 {name=MPA
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -740 0 0 {name=MPAC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -580 0 0 {name=MN1
W=8
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -900 0 0 {name=MPB
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -740 0 0 {name=MPBC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -580 0 0 {name=MNBC
W=8
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -420 0 0 {name=MN2
W=8
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 780 -260 2 1 {name=R1
W=0.35
L=45.7
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -740 0 0 {name=MNX
W=8
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=MPX
W=1
L=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -900 0 0 {name=MPY
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -740 0 0 {name=MPYC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -580 0 0 {name=MNY1
W=8
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -420 0 0 {name=MNY2
W=8
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 -900 0 0 {name=MS1
W=0.42
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 -900 0 0 {name=MS6
W=0.42
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1920 -420 0 0 {name=MS2
W=8
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -900 0 0 {name=MS3
W=0.42
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1920 -740 0 0 {name=MS4
W=0.42
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1920 -580 0 0 {name=MS5
W=0.42
L=15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -900 0 0 {name=MPD
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -740 0 0 {name=MPDC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -580 0 0 {name=MND
W=2
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -900 0 0 {name=MPE
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -740 0 0 {name=MPEC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -580 0 0 {name=MA
W=4
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 3640 -580 0 0 {name=MB
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 3660 -420 2 1 {name=RC
W=0.35
L=155
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -900 0 0 {name=CY
W=4
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 -900 0 0 {name=MPC
W=2
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 -740 0 0 {name=MPCC
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 -900 0 0 {name=MPO1
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 -740 0 0 {name=MPO1C
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4640 -900 0 0 {name=MNO1
W=2
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 -900 0 0 {name=MPO2
W=2
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 -740 0 0 {name=MPO2C
W=4
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5360 -900 0 0 {name=MPO3
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5360 -740 0 0 {name=MPO3C
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5640 -900 0 0 {name=MPO4
W=2
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5640 -740 0 0 {name=MPO4C
W=4
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5920 -900 0 0 {name=MPO5
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5920 -740 0 0 {name=MPO5C
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5640 -580 0 0 {name=MNK
W=2
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 6200 -900 0 0 {name=MNO2
W=2
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6640 -900 0 0 {name=MPR
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6640 -740 0 0 {name=MPRC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6920 -900 0 0 {name=MPR2
W=2
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6920 -740 0 0 {name=MPR2C
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 6660 -580 2 1 {name=RV
W=0.35
L=184
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -580 0 0 {name=MT
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -740 0 0 {name=M1
W=4
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 7480 -740 0 0 {name=M2
W=4
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 -900 0 0 {name=M3
W=4
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7480 -900 0 0 {name=M4
W=4
L=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7760 -900 0 0 {name=MPASS
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 7780 -740 2 1 {name=RT
W=0.35
L=219
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po.sym} 7780 -580 2 1 {name=RB
W=0.35
L=394
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8040 -900 0 0 {name=CC
W=16
L=16
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 8320 -900 0 0 {name=CL
W=4
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8760 -900 0 0 {name=MPG
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9040 -900 0 0 {name=MPG2
W=2
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8760 -740 0 0 {name=MPGC
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9040 -740 0 0 {name=MPG2C
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 8780 -580 2 1 {name=RGN
W=0.35
L=155
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 9320 -740 0 0 {name=MNG
W=2
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 9340 -900 2 1 {name=RGP
W=0.35
L=175.8
model=res_xhigh_po
spiceprefix=X
mult=1
}
C {devices/opin.sym} 100 -960 0 0 {name=p1 lab=IPTAT_N}
C {devices/opin.sym} 100 -930 0 0 {name=p2 lab=IPTAT_P}
C {devices/opin.sym} 100 -900 0 0 {name=p3 lab=ICONST_N}
C {devices/opin.sym} 100 -870 0 0 {name=p4 lab=ICONST_P}
C {devices/opin.sym} 100 -840 0 0 {name=p5 lab=VRING}
C {devices/opin.sym} 100 -810 0 0 {name=p6 lab=VGN}
C {devices/opin.sym} 100 -780 0 0 {name=p7 lab=VGP}
C {devices/iopin.sym} 100 -750 0 0 {name=p8 lab=VPWR}
C {devices/iopin.sym} 100 -720 0 0 {name=p9 lab=VGND}
C {devices/iopin.sym} 100 -690 0 0 {name=p10 lab=VPB}
C {devices/iopin.sym} 100 -660 0 0 {name=p11 lab=VNB}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l1 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 540 -900 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 500 -960 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 -740 0 0 {name=l4 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 540 -740 0 1 {name=l5 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l6 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l7 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 540 -580 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 500 -660 0 0 {name=l9 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 500 -520 0 0 {name=l10 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l11 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 780 -960 0 0 {name=l13 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 700 -740 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 820 -740 0 1 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 780 -820 0 0 {name=l16 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 700 -580 0 0 {name=l17 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 -660 0 0 {name=l19 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l20 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l21 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -260 0 0 {name=l23 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l24 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l25 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1140 -900 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1260 -900 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1220 -960 0 0 {name=l28 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1140 -740 0 0 {name=l29 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1260 -740 0 1 {name=l30 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1220 -820 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1220 -680 0 0 {name=l32 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1420 -900 0 0 {name=l33 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 1540 -900 0 1 {name=l34 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1500 -960 0 0 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1420 -740 0 0 {name=l36 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1540 -740 0 1 {name=l37 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1500 -820 0 0 {name=l38 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 1420 -580 0 0 {name=l39 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1540 -580 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1500 -660 0 0 {name=l41 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l42 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 1540 -420 0 1 {name=l43 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1500 -500 0 0 {name=l44 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 1500 -360 0 0 {name=l45 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1860 -900 0 0 {name=l46 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1980 -900 0 1 {name=l47 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1940 -960 0 0 {name=l48 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1860 -740 0 0 {name=l49 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1980 -740 0 1 {name=l50 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1940 -820 0 0 {name=l51 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 1860 -580 0 0 {name=l52 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1980 -580 0 1 {name=l53 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1940 -660 0 0 {name=l54 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 1860 -420 0 0 {name=l55 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1980 -420 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1940 -500 0 0 {name=l57 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1940 -360 0 0 {name=l58 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2140 -900 0 0 {name=l59 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2260 -900 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2220 -960 0 0 {name=l61 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 2220 -840 0 0 {name=l62 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2420 -900 0 0 {name=l63 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2540 -900 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2500 -960 0 0 {name=l65 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2500 -840 0 0 {name=l66 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2860 -900 0 0 {name=l67 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 2980 -900 0 1 {name=l68 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2940 -960 0 0 {name=l69 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2860 -740 0 0 {name=l70 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2980 -740 0 1 {name=l71 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2940 -820 0 0 {name=l72 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2860 -580 0 0 {name=l73 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2980 -580 0 1 {name=l74 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2940 -660 0 0 {name=l75 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2940 -520 0 0 {name=l76 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3300 -900 0 0 {name=l77 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 3420 -900 0 1 {name=l78 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3380 -960 0 0 {name=l79 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3300 -740 0 0 {name=l80 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 3420 -740 0 1 {name=l81 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3380 -820 0 0 {name=l82 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 3300 -580 0 0 {name=l83 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 3420 -580 0 1 {name=l84 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3380 -660 0 0 {name=l85 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 3380 -520 0 0 {name=l86 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=l87 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 3700 -900 0 1 {name=l88 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3660 -960 0 0 {name=l89 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 3580 -740 0 0 {name=l90 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 3700 -740 0 1 {name=l91 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3660 -820 0 0 {name=l92 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 3580 -580 0 0 {name=l93 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 3700 -580 0 1 {name=l94 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3660 -660 0 0 {name=l95 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 3600 -420 0 0 {name=l96 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3660 -500 0 0 {name=l97 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 3660 -360 0 0 {name=l98 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3860 -900 0 0 {name=l99 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 3980 -900 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 3940 -960 0 0 {name=l101 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3940 -840 0 0 {name=l102 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4300 -900 0 0 {name=l103 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 4420 -900 0 1 {name=l104 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4380 -960 0 0 {name=l105 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 4300 -740 0 0 {name=l106 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 4420 -740 0 1 {name=l107 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 4380 -820 0 0 {name=l108 sig_type=std_logic lab=po1}
C {devices/lab_pin.sym} 4380 -680 0 0 {name=l109 sig_type=std_logic lab=IPTAT_N}
C {devices/lab_pin.sym} 4580 -900 0 0 {name=l110 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 4700 -900 0 1 {name=l111 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 4660 -960 0 0 {name=l112 sig_type=std_logic lab=IPTAT_P}
C {devices/lab_pin.sym} 4660 -840 0 0 {name=l113 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5020 -900 0 0 {name=l114 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 5140 -900 0 1 {name=l115 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5100 -960 0 0 {name=l116 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5020 -740 0 0 {name=l117 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 5140 -740 0 1 {name=l118 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5100 -820 0 0 {name=l119 sig_type=std_logic lab=po2}
C {devices/lab_pin.sym} 5100 -680 0 0 {name=l120 sig_type=std_logic lab=ICONST_N}
C {devices/lab_pin.sym} 5300 -900 0 0 {name=l121 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 5420 -900 0 1 {name=l122 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5380 -960 0 0 {name=l123 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5300 -740 0 0 {name=l124 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 5420 -740 0 1 {name=l125 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5380 -820 0 0 {name=l126 sig_type=std_logic lab=po3}
C {devices/lab_pin.sym} 5380 -680 0 0 {name=l127 sig_type=std_logic lab=ICONST_N}
C {devices/lab_pin.sym} 5580 -900 0 0 {name=l128 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 5700 -900 0 1 {name=l129 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5660 -960 0 0 {name=l130 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5580 -740 0 0 {name=l131 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 5700 -740 0 1 {name=l132 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5660 -820 0 0 {name=l133 sig_type=std_logic lab=po4}
C {devices/lab_pin.sym} 5580 -580 0 0 {name=l134 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 5700 -580 0 1 {name=l135 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 5660 -660 0 0 {name=l136 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 5660 -520 0 0 {name=l137 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5860 -900 0 0 {name=l138 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 5980 -900 0 1 {name=l139 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5940 -960 0 0 {name=l140 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 5860 -740 0 0 {name=l141 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 5980 -740 0 1 {name=l142 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 5940 -820 0 0 {name=l143 sig_type=std_logic lab=po5}
C {devices/lab_pin.sym} 5940 -680 0 0 {name=l144 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 6140 -900 0 0 {name=l145 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 6260 -900 0 1 {name=l146 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 6220 -960 0 0 {name=l147 sig_type=std_logic lab=ICONST_P}
C {devices/lab_pin.sym} 6220 -840 0 0 {name=l148 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 6580 -900 0 0 {name=l149 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 6700 -900 0 1 {name=l150 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 6660 -960 0 0 {name=l151 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 6580 -740 0 0 {name=l152 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 6700 -740 0 1 {name=l153 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 6660 -820 0 0 {name=l154 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 6600 -580 0 0 {name=l155 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 6660 -660 0 0 {name=l156 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 6660 -520 0 0 {name=l157 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 6860 -900 0 0 {name=l158 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 6980 -900 0 1 {name=l159 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 6940 -960 0 0 {name=l160 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 6860 -740 0 0 {name=l161 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 6980 -740 0 1 {name=l162 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 6940 -820 0 0 {name=l163 sig_type=std_logic lab=pr2}
C {devices/lab_pin.sym} 6940 -680 0 0 {name=l164 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 7140 -900 0 0 {name=l165 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 7260 -900 0 1 {name=l166 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 7220 -960 0 0 {name=l167 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7140 -740 0 0 {name=l168 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 7260 -740 0 1 {name=l169 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7220 -820 0 0 {name=l170 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 7140 -580 0 0 {name=l171 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 7260 -580 0 1 {name=l172 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7220 -660 0 0 {name=l173 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 7220 -520 0 0 {name=l174 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 7420 -900 0 0 {name=l175 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 7540 -900 0 1 {name=l176 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 7500 -960 0 0 {name=l177 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7420 -740 0 0 {name=l178 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 7540 -740 0 1 {name=l179 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7500 -820 0 0 {name=l180 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 7500 -680 0 0 {name=l181 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 7700 -900 0 0 {name=l182 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 7820 -900 0 1 {name=l183 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 7780 -960 0 0 {name=l184 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7720 -740 0 0 {name=l185 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7780 -820 0 0 {name=l186 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 7720 -580 0 0 {name=l187 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 7780 -660 0 0 {name=l188 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 7780 -520 0 0 {name=l189 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 7980 -900 0 0 {name=l190 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 8100 -900 0 1 {name=l191 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 8060 -960 0 0 {name=l192 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 8060 -840 0 0 {name=l193 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 8260 -900 0 0 {name=l194 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 8380 -900 0 1 {name=l195 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 8340 -960 0 0 {name=l196 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 8340 -840 0 0 {name=l197 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 8700 -900 0 0 {name=l198 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 8820 -900 0 1 {name=l199 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 8780 -960 0 0 {name=l200 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 8700 -740 0 0 {name=l201 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 8820 -740 0 1 {name=l202 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 8780 -820 0 0 {name=l203 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 8720 -580 0 0 {name=l204 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 8780 -660 0 0 {name=l205 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 8780 -520 0 0 {name=l206 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 8980 -900 0 0 {name=l207 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 9100 -900 0 1 {name=l208 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 9060 -960 0 0 {name=l209 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 8980 -740 0 0 {name=l210 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 9100 -740 0 1 {name=l211 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 9060 -820 0 0 {name=l212 sig_type=std_logic lab=pg2}
C {devices/lab_pin.sym} 9060 -680 0 0 {name=l213 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 9280 -900 0 0 {name=l214 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 9340 -960 0 0 {name=l215 sig_type=std_logic lab=VRING}
C {devices/lab_pin.sym} 9260 -740 0 0 {name=l216 sig_type=std_logic lab=NK}
C {devices/lab_pin.sym} 9380 -740 0 1 {name=l217 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 9340 -820 0 0 {name=l218 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 9340 -680 0 0 {name=l219 sig_type=std_logic lab=VGND}
