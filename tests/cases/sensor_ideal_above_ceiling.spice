* ----------------------------------------------------------------------------
* tests/cases/sensor_ideal_above_ceiling.spice
* Ideal stand-in for the sensor, with hand-calculable figures
* ----------------------------------------------------------------------------
* SN is 2 fF with 38.1 kOhm to ground, so every threshold is about 21 uA. It is reset by 1 mS while EN_B is high, and
* ALARM_B is a steep inverter that trips at 0.8 V.
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
Csn    SN       VGND    2f
Rleak  SN       VGND    38.1k
Breset SN       VGND    I = v(EN_B, VGND) * v(SN, VGND) * 1e-3
Balarm ALARM_B  VGND    V = v(VPWR, VGND) / (1 + exp((v(SN, VGND) - 0.8) / 0.005))
.ends
