* monitor headroom bench
* ----------------------------------------------------------------------------
* benches/monitor/headroom.sp
* Gate-source voltages of 4/4 um diodes at 200 nA
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd  = 1.8
.param ibias = 200n

Vdd      vdd      0        {vdd}

* Standard and low-threshold PMOS, and the NMOS, each as a diode
Ipstd    pstd     0        {ibias}
XPSTD    pstd     pstd     vdd      vdd      sky130_fd_pr__pfet_01v8     W=4 L=4 nf=1 m=1
Iplvt    plvt     0        {ibias}
XPLVT    plvt     plvt     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 m=1
In       vdd      nd       {ibias}
XN       nd       nd       0        0        sky130_fd_pr__nfet_01v8     W=4 L=4 nf=1 m=1

.control
set num_threads = 1
op
let vsg_std = v(vdd) - v(pstd)
let vsg_lvt = v(vdd) - v(plvt)
let vgs_n = v(nd)
print vsg_std vsg_lvt vgs_n
.endc

.end
