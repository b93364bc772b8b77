* extracted pd2nw perimeter 1.125% over the schematic
.subckt photodiode PD ND VPB VNB
X0 PD VPB sky130_fd_pr__diode_pd2nw_05v5 perim=8.09 area=4
X1 VNB ND sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
Cw0 ND VNB 2.6656e-16
.ends photodiode
