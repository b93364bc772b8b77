* a cell with transistors and no diode
.subckt tap_row ND NG PD PG VPB VNB
XMN ND NG VNB VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XMP PD PG VPB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
