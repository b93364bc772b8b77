* ----------------------------------------------------------------------------
* tests/cases/dfxtp_ideal.spice
* Ideal stand-in for dfxtp_1 with one latch on the slave node
* ----------------------------------------------------------------------------
* The slave node a_891_413 has 1 pF and 10 kOhm to a keeper at the rail on
* its own side of vdd/2, and 100 Ohm to D while CLK is high. With CLK low a
* current that holds the node 0.9 V from its rail flips it: 90 uA at 100 ns,
* and 0.9 V / (10 kOhm (1 - exp(-10.1 ns / 10 ns))) = 141.6 uA at 10 ns with
* its edges, each less about 2 % for the keeper's 5 mV slope. With CLK high
* the node only follows. Q copies the node. Every other net sits on 1 kOhm to
* VGND, so its pairs never flip.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Cslave   a_891_413  VGND  1p
Rkeep    a_891_413  keep  10k
Bkeep    keep       VGND  V = v(VPWR, VGND) * 0.5 * (1 + tanh((v(a_891_413, VGND) - 0.9) / 0.005))
Bwrite   a_891_413  VGND  I = 0.5 * (1 + tanh((v(CLK, VGND) - 0.9) / 0.005)) * v(a_891_413, D) / 1k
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
