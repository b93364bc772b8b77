* current mirror ratio bench
* ----------------------------------------------------------------------------
* benches/primitives/mirror.sp
* Output over input current of the mirror test cell
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
* 1 uA gives 2 um by 20 um devices the strong inversion that the monitor's narrower mirrors have at 114 to 391 nA.
.param   vdd      = 1.8
.param   iin      = 1u
* Tighter than the default, so that the figure does not depend on the starting point.
.options reltol   = 1e-5

* Supply
Vdd      vdd      0        {vdd}

* Input current, with its meter
Iin      vdd      in_m     {iin}
Vmin     in_m     IN       0

* Output held at half the supply, with its meter
Vhold    hold     0        {vdd/2}
Vmout    hold     OUT      0

* Ground and body
Vgnd     VGND     0        0
Vnb      VNB      0        0

* Cell under test
Xdut     IN       OUT      VGND     VNB      current_mirror

* An ideal current into a diode can fail to solve from zero volts, so the solve starts near the answer.
.nodeset v(IN)    = 0.6

* Figure
.control
set num_threads = 1
op
let ratio_error_pct = (i(vmout) / i(vmin) - 1) * 100
print ratio_error_pct
.endc

.end
