* tests/cases/extracted_sn_short.spice: a capacitor line without its value
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
Cw0 SN VGND
.ends
