* tests/cases/extracted_sn_none.spice: no capacitor on SN
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
Cw1 ALARM_B VGND 5.0e-16
.ends
