* ----------------------------------------------------------------------------
* tests/cases/optical_sensor_leaky.spice
* Extracted sensor with a 100 MOhm leak that alarms
* ----------------------------------------------------------------------------
* The extracted netlist as Magic wrote it, with Rleak from VPB to SN. SN
* rises with a 0.3 us time constant after arming and passes the trip point
* once, well inside the 10 us dark run.
.subckt optical_sensor EN_B ALARM_B VPWR VGND VPB VNB
X0 ALARM_B sn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 ALARM_B sn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X2 sn EN_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 sn EN_B VGND VPB sky130_fd_pr__pfet_01v8 ad=1.00162 pd=4.09 as=0.1197 ps=1.41 w=0.42 l=1.5
X4 VGND sn ALARM_B VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 ALARM_B VGND 7.103e-17
Cw1 ALARM_B VNB 6.062e-17
Cw2 ALARM_B VPB 3.64e-17
Cw3 ALARM_B VPWR 4.832e-17
Cw4 ALARM_B sn 9.359e-17
Cw5 EN_B VGND 7.821e-17
Cw6 EN_B VNB 2.509e-16
Cw7 EN_B VPB 2.3525e-16
Cw8 EN_B VPWR 9.875e-17
Cw9 EN_B sn 7.507e-17
Cw10 VGND VNB 7.9295e-16
Cw11 VGND VPB 7.911e-17
Cw12 VGND VPWR 1.4856e-16
Cw13 VGND sn 1.6638e-16
Cw14 VNB VPB 1.04774e-15
Cw15 VNB VPWR 4.939e-16
Cw16 VNB sn 2.6644e-16
Cw17 VPB VPWR 1.8838e-16
Cw18 VPB sn 1.7542e-16
Cw19 VPWR sn 1.2269e-16
Rleak VPB sn 100meg
.ends optical_sensor
