* ----------------------------------------------------------------------------
* tests/cases/dfxtp_ideal_broken.spice
* Ideal stand-in for dfxtp_1 whose transient cannot finish
* ----------------------------------------------------------------------------
* As tests/cases/dfxtp_ideal.spice, with a current that grows without bound
* once the slave node passes 2.5 V, which no held state reaches, so the first
* strike that lifts it there stops the transient.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Cslave   a_891_413  VGND  1p
Rkeep    a_891_413  keep  10k
Bkeep    keep       VGND  V = v(VPWR, VGND) * 0.5 * (1 + tanh((v(a_891_413, VGND) - 0.9) / 0.005))
Bwrite   a_891_413  VGND  I = 0.5 * (1 + tanh((v(CLK, VGND) - 0.9) / 0.005)) * v(a_891_413, D) / 1k
Brun     VPWR       a_891_413 I = 1e-3 * exp(200 * (v(a_891_413, VGND) - 2.5))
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
