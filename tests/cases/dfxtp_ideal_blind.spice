* ----------------------------------------------------------------------------
* tests/cases/dfxtp_ideal_blind.spice
* Ideal stand-in for dfxtp_1 whose slave node cannot flip
* ----------------------------------------------------------------------------
* The latch sits on a_1059_315 (the complement of Q), with 1 fF and 10 kOhm to
* a keeper at the rail on its own side of vdd/2, and 100 Ohm to the
* complement of D while CLK is high, so its n+ pair flips at about 90 uA.
* a_891_413 copies Q through 10 Ohm and no current up to 1 mA moves it past
* vdd/2, so the pair that must flip does not.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Clatch   a_1059_315 VGND  1f
Rkeep    a_1059_315 keep  10k
Bkeep    keep       VGND  V = v(VPWR, VGND) * 0.5 * (1 + tanh((v(a_1059_315, VGND) - 0.9) / 0.005))
Bwrite   a_1059_315 VGND  I = 0.5 * (1 + tanh((v(CLK, VGND) - 0.9) / 0.005)) * (v(a_1059_315, VGND) - v(VPWR, D)) / 100
Bq       Q          VGND  V = v(VPWR, a_1059_315)
Bslave   slave      VGND  V = v(Q, VGND)
Rslave   a_891_413  slave 10
R975     a_975_413  VGND  1k
R1017    a_1017_47  VGND  1k
R634     a_634_159  VGND  1k
R466     a_466_413  VGND  1k
R561     a_561_413  VGND  1k
R592     a_592_47   VGND  1k
R381     a_381_47   VGND  1k
R27      a_27_47    VGND  1k
R193     a_193_47   VGND  1k
.ends
