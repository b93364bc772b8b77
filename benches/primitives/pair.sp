* matched pair offset bench
* ----------------------------------------------------------------------------
* benches/primitives/pair.sp
* Input offset voltage of the matched-pair test cell
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
* Each device takes half of a 2 uA tail.
.param   vdd      = 1.8
.param   ihalf    = 1u
* Tighter than the default, so that the figure does not depend on the starting point.
.options reltol   = 1e-5

* Supply
Vdd      vdd      0        {vdd}

* Equal drain currents
Ia       vdd      DA       {ihalf}
Ib       vdd      DB       {ihalf}

* Each device diode-connected
Vtie_a   DA       GA       0
Vtie_b   DB       GB       0

* Source and body
Vs       S        0        0
Vnb      VNB      0        0

* Cell under test
Xdut     DA       DB       GA       GB       S        VNB      matched_pair

* An ideal current into a diode can fail to solve from zero volts, so the solve starts near the answer.
.nodeset v(DA)    = 0.6
.nodeset v(DB)    = 0.6

* Figure
.control
set num_threads = 1
op
let offset_mv = (v(GA) - v(GB)) * 1000
print offset_mv
.endc

.end
