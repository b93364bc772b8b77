* monitor start-up bench
* ----------------------------------------------------------------------------
* benches/monitor/startup.sp
* Supply ramped from 0 V with EN tied to it: bias, VRING, drives and both
* oscillators start in MODE both
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd  = 1.8
.param ramp = 1u

* Supply ramp from 0 V. The run starts with every node at 0 V (uic), because
* the operating point at zero supply can land in a false state of the
* resistor models at -40 C. EN rises with the supply, so the time is counted
* from the start of the ramp, which is later than any enable.
Vdd      VPWR     0        pwl(0 0 {ramp} {vdd})
Vgnd     VGND     0        0
Vmn      MODE_N   0        0
Vmp      MODE_P   0        0

* Cell under test
Xdut     VPWR     MODE_N   MODE_P   OUT_PTAT OUT_CONST VPWR VGND VPWR VGND monitor

* The counters' inputs
Cptat    OUT_PTAT VGND     20f
Cconst   OUT_CONST VGND    20f

.control
set num_threads = 1
set wr_vecnames
set wr_singlescale
* reltol 1e-3 is enough for periods to 1 %; ring.sp runs the periods at 1e-4
option reltol = 1e-3
* The bias currents are read as the drain currents of the rings' mirror
* diodes, which carry them in MODE both.
save v(OUT_PTAT) v(OUT_CONST) v(xdut.VRING) v(xdut.VGN) v(xdut.VGP) i(Vdd)
+ @m.xdut.xrp.xmdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xrc.xmdn.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 16u 0 1n uic
let iptat = @m.xdut.xrp.xmdn.msky130_fd_pr__nfet_01v8_lvt[id]
let iconst = @m.xdut.xrc.xmdn.msky130_fd_pr__nfet_01v8_lvt[id]
let vgp_drop = v(xdut.VRING) - v(xdut.VGP)
let isupply = -i(Vdd)
wrdata startup.txt iptat iconst v(xdut.VRING) v(xdut.VGN) vgp_drop v(OUT_PTAT) v(OUT_CONST) isupply
.endc

.end
