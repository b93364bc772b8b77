* optical sensor recovery bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/recovery.sp
* Alarm width and tail after a 100 ns, 0.5 uA pulse
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
.param   vdd      = 1.8
.param   tarm     = 10n
.param   tlight   = 20n
.param   iph      = 0.5u
.param   pw       = 100n
.param   cload    = 5f
.options gmin     = 1e-15

* Supplies and bulk
Vpwr     VPWR     0        {vdd}
Vpb      VPB      0        {vdd}
Vgnd     VGND     0        0
Vnb      VNB      0        0

* Reset, then armed for the rest of the run
Ven      EN_B     0        pulse({vdd} 0 {tarm} 100p 100p 1 2)

* Photocurrent from the n-well into the MS source, 100 ps edges
Ipd      VPB      xdut.SN  pulse(0 {iph} {tlight} 100p 100p {pw} 1)

* Two sky130_fd_sc_hd gate inputs and their wire
Cload    ALARM_B  0        {cload}

* Cell under test
Xdut     EN_B     ALARM_B  VPWR     VGND     VPB      VNB      optical_sensor

.control
set num_threads = 1

* Ceiling: the long run ends 1 ms after the light
let tlight     = 20e-9
let tdark      = tlight + 100e-9 + 100e-12
let ceiling_us = 1e3
compose stops values 2e-6 1e-3
compose steps values 100e-12 1e-6

* A short run with fine steps serves the hot corners, whose tail is a few
* ns; only a cell still in alarm after 2 us gets the long run.
let attempt = 0
while attempt < 2
    let tstop   = tdark + stops[attempt]
    let maxstep = steps[attempt]
    tran 100p $&tstop 0 $&maxstep
    let half  = v(VPWR)[0] / 2
    let low   = v(ALARM_B) lt half
    let final = length(low) - 1
    let fell  = vecmax(low)
    let back  = 1 - low[final]
    set run = $curplot
    setplot const
    let fell = {$run}.fell
    let back = {$run}.back
    let half = {$run}.half
    let attempt = attempt + 1
    if fell = 0
        break
    end
    if back = 1
        break
    end
    if attempt < 2
        destroy $run
    end
end
setplot {$run}

* Crossings, measured only where they exist, so that no measure fails
if fell = 0
    echo "note: no alarm from the 0.5 uA, 100 ns pulse, so the width is printed as 0"
    let alarm_width_us = 0
    let tail_ns        = 0
else
    meas tran tfall when v(ALARM_B)=$&half fall=1
    if back = 0
        echo "note: not recovered within 1 ms, so the 1 ms ceiling is printed as the width and the tail"
        let alarm_width_us = ceiling_us
        let tail_ns        = ceiling_us * 1e3
    else
        meas tran trise when v(ALARM_B)=$&half rise=last
        let alarm_width_us = (trise - tfall) * 1e6
        let tail_ns        = (trise - tdark) * 1e9
    end
end

* Figures
print alarm_width_us
print tail_ns
.endc

.end
