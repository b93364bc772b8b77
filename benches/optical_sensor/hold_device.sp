* flip-flop hold device bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/hold_device.sp
* Saturation current of one slave hold device
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* The upper device of the pair that holds a_891_413 high (X17 of the
* extracted dfxtp_1, with its areas), alone, at |Vgs| = |Vds| = vdd.
.param   vdd      = 1.8

Vs       source   0        {vdd}
Vg       gate     0        0
Vd       drain    0        0
Xhold    drain    gate     source   source   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
+        ad=0.0882 pd=0.84 as=0.1113 ps=1.37

.control
set num_threads = 1
op
let hold_saturation_ua = i(vd) * 1e6
print hold_saturation_ua
.endc

.end
