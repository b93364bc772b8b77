* tests/cases/extracted_sn.spice: two capacitors on SN (0.3 fF, and 0.12 fF on sn in lower case), one elsewhere
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
Cw0 SN VGND 3.0e-16
Cw1 ALARM_B VGND 5.0e-16
Cw2 VPB sn 0.12f
.ends
