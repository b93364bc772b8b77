* ----------------------------------------------------------------------------
* tests/cases/dfxtp_ideal_stuck.spice
* Ideal stand-in for dfxtp_1 whose latch no current can flip
* ----------------------------------------------------------------------------
* As tests/cases/dfxtp_ideal.spice, but the keeper is 10 Ohm, so the slave
* node would need 90 mA, far above the 1 mA ceiling, and no pair flips. D is
* written through 0.1 Ohm to overcome that keeper.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Cslave   a_891_413  VGND  1f
Rkeep    a_891_413  keep  10
Bkeep    keep       VGND  V = v(VPWR, VGND) * 0.5 * (1 + tanh((v(a_891_413, VGND) - 0.9) / 0.005))
Bwrite   a_891_413  VGND  I = 0.5 * (1 + tanh((v(CLK, VGND) - 0.9) / 0.005)) * v(a_891_413, D) / 0.1
Bq       Q          VGND  V = v(a_891_413, VGND)
R975     a_975_413  VGND  1k
R1017    a_1017_47  VGND  1k
R1059    a_1059_315 VGND  1k
R634     a_634_159  VGND  1k
R466     a_466_413  VGND  1k
R561     a_561_413  VGND  1k
R592     a_592_47   VGND  1k
R381     a_381_47   VGND  1k
R27      a_27_47    VGND  1k
R193     a_193_47   VGND  1k
.ends
