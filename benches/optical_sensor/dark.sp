* optical sensor dark bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/dark.sp
* Dark margin 10 us after arming, and armed supply current
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
* The default gmin (1e-12 S) puts 1.8 pA into SN, about a thousand times
* the MS source junction leakage at 27 C, so the dark state would be the
* simulator's. gmin is 1e-15 S here, and a test lowers it one decade more.
.param   vdd      = 1.8
.param   tarm     = 10n
.param   cload    = 5f
.options gmin     = 1e-15

* Supplies and bulk
Vpwr     VPWR     0        {vdd}
Vpb      VPB      0        {vdd}
Vgnd     VGND     0        0
Vnb      VNB      0        0

* Reset, then armed from tarm
Ven      EN_B     0        pulse({vdd} 0 {tarm} 100p 100p 1 2)

* Forcing source on SN for the trip point and the pinned operating point
* 1e30 Ohm leaves SN to its own leakage in the transient; the control
* section drops it to 1 Ohm afterwards.
Vforce   force    0        0
Rforce   force    xdut.SN  1e30

* Two sky130_fd_sc_hd gate inputs and their wire
Cload    ALARM_B  0        {cload}

* Cell under test
Xdut     EN_B     ALARM_B  VPWR     VGND     VPB      VNB      optical_sensor

.control
set num_threads = 1
let tarm  = 10e-9
let tread = tarm + 100p + 10e-6
let tlong = tarm + 100p + 100e-6

* Dark transient, read at 10 us (the reset period) and 100 us
tran 1n $&tlong 0 100n
meas tran sn_dark find v(xdut.SN) at=$&tread
meas tran sn_long find v(xdut.SN) at=$&tlong
let supply = v(VPWR)[0]
set run = $curplot
setplot const
let sn_dark = {$run}.sn_dark
let sn_long = {$run}.sn_long
let vdd     = {$run}.supply
destroy $run

* Trip point: SN forced, output equal to input
alter rforce = 1
dc vforce 0 $&vdd 1m
let gap = v(ALARM_B) - v(xdut.SN)
meas dc trip find v(xdut.SN) when gap=0
set run = $curplot
setplot const
let trip = {$run}.trip
destroy $run

* Armed dark supply current, with SN pinned at its 10 us value
alter vforce dc = $&sn_dark
alter @ven[pulse] = [ 0 0 0 100p 100p 1 2 ]
op
let supply = -(i(vpwr) + i(vpb))
set run = $curplot
setplot const
let supply = {$run}.supply
destroy $run

* Figures
let sn_10us_mv        = sn_dark * 1e3
let sn_100us_mv       = sn_long * 1e3
let trip_point_mv     = trip * 1e3
let margin_mv         = (trip - sn_dark) * 1e3
let supply_current_na = supply * 1e9
print sn_10us_mv
print sn_100us_mv
print trip_point_mv
print margin_mv
print supply_current_na
.endc

.end
