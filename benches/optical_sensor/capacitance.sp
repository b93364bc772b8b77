* optical sensor node capacitance bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/capacitance.sp
* Small-signal capacitance of SN at the armed dark point
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
* SN is held at its dark value through an inductor, which is a short at DC
* and about 6e14 Ohm at 100 MHz, where SN's own impedance is about 500 kOhm.
.param   vdd      = 1.8
.param   vsn      = -0.1
.param   freq     = 100meg
.options gmin     = 1e-15

* Supplies and bulk, armed
Vpwr     VPWR     0        {vdd}
Vpb      VPB      0        {vdd}
Vgnd     VGND     0        0
Vnb      VNB      0        0
Ven      EN_B     0        0

* Dark point and test current
Vforce   force    0        {vsn}
Lpin     force    xdut.SN  1e6
Itest    0        xdut.SN  dc 0 ac 1

* Two sky130_fd_sc_hd gate inputs and their wire
Cload    ALARM_B  0        5f

* Cell under test
Xdut     EN_B     ALARM_B  VPWR     VGND     VPB      VNB      optical_sensor

.control
set num_threads = 1
ac lin 1 100meg 100meg
let admittance = 1 / v(xdut.SN)
let node_capacitance_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
print node_capacitance_ff
.endc

.end
