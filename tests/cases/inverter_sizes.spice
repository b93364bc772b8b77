** made-up cell for the hand check's gate area reader
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
XMD SN EN_B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMNa ALARM_B SN VGND VNB sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XMNb ALARM_B SN VGND VNB sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1
XMP ALARM_B SN VPWR VPB sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1
.ends
