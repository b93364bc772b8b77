* flip-flop slave hold bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/slave_hold.sp
* Static currents that a_891_413 holds against
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* CLK 0, with the slave node forced down from vdd. The current that the
* flip-flop drives into the node peaks where its loop gives way: the positive
* peak is the least steady current that pulls the node down with Q 1, the
* negative peak the least that lifts it with Q 0.
.param   vdd      = 1.8

Vpwr     VPWR     0        {vdd}
Vpb      VPB      0        {vdd}
Vgnd     VGND     0        0
Vnb      VNB      0        0
Vd       D        0        {vdd}
Vclk     CLK      0        0
Vnode    xff.a_891_413 0   {vdd}
Cq       Q        0        5f
Xff      CLK      D        VGND     VNB      VPB      VPWR     Q        sky130_fd_sc_hd__dfxtp_1

.control
set num_threads = 1
op
let supply = v(VPWR)
set run = $curplot
setplot const
let vdd = {$run}.supply
destroy $run
dc vnode $&vdd 0 -1m
let hold_high_ua = vecmax(i(vnode)) * 1e6
let hold_low_ua  = vecmax(-i(vnode)) * 1e6
let q_low = v(q)[length(v(q)) - 1]
set run = $curplot
setplot const
let hold_high_ua = {$run}.hold_high_ua
let hold_low_ua  = {$run}.hold_low_ua
let q_low        = {$run}.q_low
destroy $run
if q_low gt vdd / 2
    echo "error: Q stayed high with the slave node forced to 0 V"
    quit 1
end
print hold_high_ua
print hold_low_ua
.endc

.end
