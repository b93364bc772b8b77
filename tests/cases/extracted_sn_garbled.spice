* tests/cases/extracted_sn_garbled.spice: a capacitor value that is no number
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
Cw0 SN VGND 3.0e-1x6
.ends
