* monitor bias bench
* ----------------------------------------------------------------------------
* benches/monitor/bias.sp
* Bias currents, ring supply, drives and their supply sensitivity
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd = 1.8

* Supply: up from 0 V to 1.62 V, settled by 24 us, then a staircase of
* 90 mV steps to 1.98 V, 6 us each, read at the end of each step. A .dc
* sweep or a plain .op lands in false states of the resistor models under
* the signoff start-up file, so the supply is stepped in a transient.
Vdd      VPWR     0        pwl(0 0 1u 1.62 24u 1.62 24.1u 1.71 30u 1.71 30.1u 1.80 36u 1.80
+                              36.1u 1.89 42u 1.89 42.1u 1.98 48u 1.98)
Vgnd     VGND     0        0

* Cell under test
Xdut     IPTAT_N  IPTAT_P  ICONST_N ICONST_P VRING VGN VGP VPWR VGND VPWR VGND monitor_bias

* Two rings' worth of mirror inputs: footer diodes fed by the sourced copies,
* header diodes on VRING drained by the sunk copies. The currents are read
* as the diodes' drain currents.
XFP      IPTAT_N  IPTAT_N  VGND     VGND     sky130_fd_pr__nfet_01v8     W=4 L=16 nf=1 m=1
XFC      ICONST_N ICONST_N VGND     VGND     sky130_fd_pr__nfet_01v8     W=4 L=16 nf=1 m=1
XHP      IPTAT_P  IPTAT_P  VRING    VPWR     sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 m=1
XHC      ICONST_P ICONST_P VRING    VPWR     sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 m=1

* The rings' supply current, 2 uA at 1.4 V, stands in as a resistor.
Rring    VRING    VGND     700k

* The point's temperature and supply, read back in the control section
Btemp    tsense   0        V = temper
Bsupply  vsense   0        V = {vdd}

.control
set num_threads = 1
save all @m.xfp.msky130_fd_pr__nfet_01v8[id] @m.xfc.msky130_fd_pr__nfet_01v8[id]
+ @m.xhp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xhc.msky130_fd_pr__pfet_01v8_lvt[id]

* Every transient starts from all nodes at 0 V (uic): the operating point at
* zero supply can land in a false state of the resistor models at -40 C.

* End of the step at the point's supply
tran 1n 2n 0 1n uic
let tpoint = v(tsense)
let tread = 24e-6 + (v(vsense) - 1.62) / 0.09 * 6e-6
let tstop = tread + 0.2e-6
let tcold = tpoint - 1
let thot = tpoint + 1
set tr = $&tread
set ts = $&tstop
set tc = $&tcold
set th = $&thot
set tp = $&tpoint

* Constant current at the point's temperature -1 K and +1 K
set temp = $tc
tran 20n $ts 0 20n uic
meas tran icold find @m.xfc.msky130_fd_pr__nfet_01v8[id] at=$tr
set icv = "$&icold"
set temp = $th
tran 20n $ts 0 20n uic
meas tran ihot find @m.xfc.msky130_fd_pr__nfet_01v8[id] at=$tr
let iconst_slope_pct_k = (ihot - $icv) / (ihot + $icv) * 100
print iconst_slope_pct_k

* Point's temperature, whole ramp
set temp = $tp
tran 20n 48.2u 0 20n uic
let iptat = @m.xfp.msky130_fd_pr__nfet_01v8[id] * 1e9
let iconst = @m.xfc.msky130_fd_pr__nfet_01v8[id] * 1e9
let iptat_sink = @m.xhp.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9
let iconst_sink = @m.xhc.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9
let vgp_drop = v(VRING) - v(VGP)
let idd = -i(vdd) * 1e6

* Figures at the point's own supply
meas tran iptat_na find iptat at=$tr
meas tran iconst_na find iconst at=$tr
meas tran iptat_sink_na find iptat_sink at=$tr
meas tran iconst_sink_na find iconst_sink at=$tr
meas tran vring_v find v(VRING) at=$tr
meas tran vgn_v find v(VGN) at=$tr
meas tran vgp_v find vgp_drop at=$tr
meas tran supply_current_ua find idd at=$tr

* Supply sensitivity over 1.62 to 1.98 V
meas tran iptat_lo find iptat at=24u
meas tran iptat_hi find iptat at=48u
meas tran iconst_lo find iconst at=24u
meas tran iconst_hi find iconst at=48u
let iptat_supply_pct_v = (iptat_hi - iptat_lo) / iptat_na / 0.36 * 100
let iconst_supply_pct_v = (iconst_hi - iconst_lo) / iconst_na / 0.36 * 100
print iptat_supply_pct_v iconst_supply_pct_v
let vring = v(VRING)
let vgn = v(VGN)
let vgp = vgp_drop
foreach q vring vgn vgp
  meas tran {$q}_s0 find {$q} at=24u
  meas tran {$q}_s1 find {$q} at=30u
  meas tran {$q}_s2 find {$q} at=36u
  meas tran {$q}_s3 find {$q} at=42u
  meas tran {$q}_s4 find {$q} at=48u
  let samples = vector(5)
  let samples[0] = {$q}_s0
  let samples[1] = {$q}_s1
  let samples[2] = {$q}_s2
  let samples[3] = {$q}_s3
  let samples[4] = {$q}_s4
  let {$q}_top = vecmax(samples)
  let {$q}_bottom = vecmin(samples)
  let {$q}_supply_mv = ({$q}_top - {$q}_bottom) * 1000
end
print vring_supply_mv vgn_supply_mv vgp_supply_mv
.endc

.end
