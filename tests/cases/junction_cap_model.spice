* made-up level 3 diode laid out as the kit's, cj from a corner parameter
.subckt test_diode a c mult=1
+ area=1 perim=1
.param rs_int = {600*1e-12}

Dtest_diode a c testdiode area = {area} pj = {perim}

.model testdiode d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_test_cj*1e-12}
+ mj = 0.5
+ pb = 0.61
+ cjsw = {1e-10*1e-6}
+ mjsw = 0.25
+ php = 0.13
+ cta = 0.001
+ ctp = 0.002
+ tpb = 0.001
+ tphp = 0.001
+ rs = {rs_int}
+ tref = 30

.ends test_diode
