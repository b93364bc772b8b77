* monitor bias start-up bench (the bias alone)
* ----------------------------------------------------------------------------
* benches/monitor/bias_startup.sp
* Supply ramped from 0 V; bias, ring supply and drives settle
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd  = 1.8
.param ramp = 1u

* Supply ramp from 0 V. The run starts with every node at 0 V (uic), because
* the operating point at zero supply can land in a false state of the
* resistor models at -40 C.
Vdd      VPWR     0        pwl(0 0 {ramp} {vdd})
Vgnd     VGND     0        0

* Cell under test
Xdut     IPTAT_N  IPTAT_P  ICONST_N ICONST_P VRING VGN VGP VPWR VGND VPWR VGND monitor_bias

* Two rings' worth of mirror inputs, as in the bias bench. The currents are
* read as the footer diodes' drain currents, because a meter's branch current
* in these transients drifts by a few nA from the device's own current.
XFP      IPTAT_N  IPTAT_N  VGND     VGND     sky130_fd_pr__nfet_01v8     W=4 L=16 nf=1 m=1
XFC      ICONST_N ICONST_N VGND     VGND     sky130_fd_pr__nfet_01v8     W=4 L=16 nf=1 m=1
XHP      IPTAT_P  IPTAT_P  VRING    VPWR     sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 m=1
XHC      ICONST_P ICONST_P VRING    VPWR     sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 m=1
Rring    VRING    VGND     700k

.control
set num_threads = 1
set wr_vecnames
set wr_singlescale
save all @m.xfp.msky130_fd_pr__nfet_01v8[id] @m.xfc.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 20n uic
let iptat = @m.xfp.msky130_fd_pr__nfet_01v8[id]
let iconst = @m.xfc.msky130_fd_pr__nfet_01v8[id]
let vgp_drop = v(VRING) - v(VGP)
wrdata bias_startup.txt iptat iconst v(VRING) v(VGN) vgp_drop
.endc

.end
