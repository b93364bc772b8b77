* two diodes of the photodiode test cell, as the schematic gives them
.subckt photodiode PD ND VPB VNB
XD1 PD VPB sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8
XD2 VNB ND sky130_fd_pr__diode_pw2nd_05v5 area=4
+ perim=8
.ends
