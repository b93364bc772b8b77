* monitor ring bench
* ----------------------------------------------------------------------------
* benches/monitor/ring.sp
* Periods of both rings in MODE both and of the constant-current ring in
* MODE n and MODE p, in one run from the start-up, with each mode's
* sensitivity to its own drive and to VRING from three twin rings
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd   = 1.8
.param ramp  = 1u
* steps of the twins' drive and ring supply for the sensitivities; the ring
* supply's is larger, because a period moves only about 0.05 %/mV with it
.param delta = 5m
.param dring = 20m

* Supply ramp from 0 V with every node at 0 V (uic), EN tied to the supply.
* MODE both until 14 us, MODE n until 23 us, MODE p until 32 us, MODE both
* again until 38 us; each MODE line changes in 1 ns.
Vdd      VPWR     0        pwl(0 0 {ramp} {vdd})
Vgnd     VGND     0        0
Vmn      MODE_N   0        pwl(0 0 14u 0 14.001u {vdd} 23u {vdd} 23.001u 0)
Vmp      MODE_P   0        pwl(0 0 23u 0 23.001u {vdd} 32u {vdd} 32.001u 0)

* Cell under test and the counters' inputs
Xdut     VPWR     MODE_N   MODE_P   OUT_PTAT OUT_CONST VPWR VGND VPWR VGND monitor
Cptat    OUT_PTAT VGND     20f
Cconst   OUT_CONST VGND    20f

* -- twins: taclight/monitor/ring.py removes the lines from here to the end
* of the twins for its 0.05 ns run, which needs only the cell's skew ratio --
* Twin rings for the sensitivities. Each is a monitor_ring on ideal copies of
* the cell's VRING, V_GN and V_GP, filtered over 1 us so that the cell's
* ripple is not copied, and runs only while the cell is in MODE n or p (EN
* from the decoder's SELB_B). T0 is nominal, T1 has VRING and V_GP raised by
* dring (the drop V_GP below VRING held), T2 has V_GN raised by delta and V_GP
* lowered by delta (both drives raised). The twins' bias inputs are unused in
* MODE n and p and sit at their mirror diodes.
Evr      evr      0        xdut.VRING 0 1
Rvr      evr      fvr      1meg
Cvr      fvr      0        1p
Evn      evn      0        xdut.VGN 0 1
Rvn      evn      fvn      1meg
Cvn      fvn      0        1p
Evp      evp      0        xdut.VGP 0 1
Rvp      evp      fvp      1meg
Cvp      fvp      0        1p
Bvr0     vr0      0        V = v(fvr)
Bvn0     vn0      0        V = v(fvn)
Bvp0     vp0      0        V = v(fvp)
Bvr1     vr1      0        V = v(fvr) + {dring}
Bvp1     vp1      0        V = v(fvp) + {dring}
Bvn2     vn2      0        V = v(fvn) + {delta}
Bvp2     vp2      0        V = v(fvp) - {delta}
* The twins take the decoder's lines through ideal buffers, so that their
* switching does not reach the cell's rail switches through the lines' gates.
Esbb     tselb_b  0        xdut.SELB_B 0 1
Esb      tselb    0        xdut.SELB   0 1
Esn      tseln    0        xdut.SELN   0 1
Esnb     tseln_b  0        xdut.SELN_B 0 1
Esp      tselp    0        xdut.SELP   0 1
Espb     tselp_b  0        xdut.SELP_B 0 1
XT0      tselb_b  tselb    tselb_b  tseln    tseln_b  tselp    tselp_b
+        tin0 tip0 vn0 vp0 vr0 OUT_T0 VPWR VGND VPWR VGND monitor_ring
XT1      tselb_b  tselb    tselb_b  tseln    tseln_b  tselp    tselp_b
+        tin1 tip1 vn0 vp1 vr1 OUT_T1 VPWR VGND VPWR VGND monitor_ring
XT2      tselb_b  tselb    tselb_b  tseln    tseln_b  tselp    tselp_b
+        tin2 tip2 vn2 vp2 vr0 OUT_T2 VPWR VGND VPWR VGND monitor_ring
Ct0      OUT_T0   VGND     20f
Ct1      OUT_T1   VGND     20f
Ct2      OUT_T2   VGND     20f
* -- end of twins --

.control
set num_threads = 1
set wr_vecnames
set wr_singlescale
* reltol 1e-4 and a 0.5 ns step over the whole run, the MODE n and p
* segments included (D42); at 1 ns the MODE p period scattered by 0.15 to
* 0.27 % from cycle to cycle
option reltol = 1e-4
* Drain-source and saturation voltages of stage 3's starving devices in the
* constant-current ring, which carries the higher of the two bias currents
* in MODE both and runs alone in MODE n and p
save v(OUT_PTAT) v(OUT_CONST) v(OUT_T0) v(OUT_T1) v(OUT_T2) v(xdut.VRING) v(xdut.VGN) v(xdut.VGP)
+ v(xdut.xrc.y2) v(xdut.xrc.y3) v(xdut.xrc.y4) v(xdut.xrc.y5) i(Vdd)
+ @m.xdut.xrc.xmnf3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xrc.xmnf3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xrc.xmph3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xrc.xmph3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 0.5n 38u 0 0.5n uic
let vgp_drop = v(xdut.VRING) - v(xdut.VGP)
let isupply = -i(Vdd)
let vds_n = abs(@m.xdut.xrc.xmnf3.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat_n = abs(@m.xdut.xrc.xmnf3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds_p = abs(@m.xdut.xrc.xmph3.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat_p = abs(@m.xdut.xrc.xmph3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
wrdata ring.txt v(OUT_PTAT) v(OUT_CONST) v(OUT_T0) v(OUT_T1) v(OUT_T2) v(xdut.VRING) v(xdut.VGN) vgp_drop
+ v(xdut.xrc.y2) v(xdut.xrc.y3) v(xdut.xrc.y4) v(xdut.xrc.y5) isupply vds_n vdsat_n vds_p vdsat_p
.endc

.end
