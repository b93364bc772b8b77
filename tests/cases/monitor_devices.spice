* monitor bias devices read by the hand check (tests/test_monitor_hand_check.py)
* XMN1 na na VGND VNB sky130_fd_pr__nfet_01v8 L=99 W=99 m=99
.subckt monitor_bias IPTAT_N IPTAT_P ICONST_N ICONST_P VRING VGN VGP VPWR VGND VPB VNB
XMPA pa VPG VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=2 m=2
XMN1 na na VGND VNB sky130_fd_pr__nfet_01v8
+ L=2 W=8 nf=1 mult=1 m=1
XMN2 nb na nr VNB sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=8
+ m=8
XMPB pb VPG VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=3 W=3 nf=1 mult=3 m=3
XR1 nr VGND VNB sky130_fd_pr__res_xhigh_po W=0.35 L=45.7 mult=1 m=1
XMNK NK NK VGND VNB sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 mult=1 m=1
XMPC pc VPC VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 mult=4 m=4
XMPO2 po2 VPG VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 mult=1 m=1
XMPO3 po3 VPC VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 mult=2 m=2
XRT VRING FB VNB sky130_fd_pr__res_xhigh_po W=0.35 L=219
XRB FB VGND VNB sky130_fd_pr__res_xhigh_po
+ W=0.35 L=394 mult=1 m=1
XMPG pg1 VPG VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 mult=2 m=2
XMPG2 pg2 VPC VPWR VPB sky130_fd_pr__pfet_01v8_lvt
+ L=8 W=2 nf=1 mult=4 m=4
XRGN VGN VGND VNB sky130_fd_pr__res_xhigh_po W=0.35 L=155 mult=1 m=1
XMNG VGP NK VGND VNB sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 mult=2 m=2
XRGP VRING VGP VNB sky130_fd_pr__res_xhigh_po W=0.35 L=175.8 mult=1 m=1
.ends
