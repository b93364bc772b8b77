* optical sensor pulse bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/pulse.sp
* Alarm thresholds for 5, 10 and 100 ns pulses
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
* The default gmin puts 1.8 pA into SN, more than the junction leakage it
* is meant to stand for, so every sensor bench lowers it.
.param   vdd      = 1.8
.param   tarm     = 10n
.param   tlight   = 20n
.param   cload    = 5f
.options gmin     = 1e-15

* Supplies and bulk
Vpwr     VPWR     0        {vdd}
Vpb      VPB      0        {vdd}
Vgnd     VGND     0        0
Vnb      VNB      0        0

* Reset, then armed from tarm
Ven      EN_B     0        pulse({vdd} 0 {tarm} 100p 100p 1 2)

* Photocurrent from the n-well into the MS source, 100 ps edges
* SN is lowest just after EN_B falls and then drifts up, so light at
* tlight, 10 ns after arming, needs the most charge.
Ipd      VPB      xdut.SN  pulse(0 1u {tlight} 100p 100p 100n 1)

* Two sky130_fd_sc_hd gate inputs and their wire
Cload    ALARM_B  0        {cload}

* Cell under test
Xdut     EN_B     ALARM_B  VPWR     VGND     VPB      VNB      optical_sensor

.control
set num_threads = 1

* Search limits
* Bisection in log steps until the bracket is within 2 %; the floor is far
* below any threshold of a working cell.
let floor      = 1e-9
let ceiling    = 20e-6
let ratio      = 1.02
let tlight     = 20e-9
compose widths values 5e-9 10e-9 100e-9
let thresholds = vector(3)

* Each run leaves its plot; the search state stays in const.
let k = 0
while k < 3
    let width = widths[k]
    let tstop = tlight + width + 5e-9
    let amp   = ceiling
    let low   = floor
    let high  = ceiling
    let tried = 0
    while tried < 30
        alter @ipd[pulse] = [ 0 $&amp $&tlight 100p 100p $&width 1 ]
        tran 10p $&tstop 0 50p
        meas tran lowest min v(ALARM_B) from=$&tlight to=$&tstop
        let trip = v(VPWR)[0] / 2
        set run = $curplot
        setplot const
        let alarm = {$run}.lowest lt {$run}.trip
        destroy $run
        let tried = tried + 1

        * ceiling, then floor, then bisection
        if tried = 1
            if alarm = 0
                echo "note: no alarm at the 20 uA ceiling for width $&width s, so the ceiling is printed as the threshold"
                break
            end
            let amp = floor
        else
            if tried = 2
                if alarm = 1
                    echo "note: alarm already at the 1 nA floor for width $&width s, so the floor is printed as the threshold"
                    let high = floor
                    break
                end
            else
                if alarm = 1
                    let high = amp
                else
                    let low = amp
                end
            end
            if high / low <= ratio
                break
            end
            let amp = sqrt(low * high)
        end
    end
    if tried >= 30
        echo "error: the bisection for width $&width s did not close in 30 runs"
        quit 1
    end
    let thresholds[k] = high
    let k = k + 1
end

* Sense capacitance
* A 10 nA step moves SN by about 15 mV in 5 ns; the same run without light
* takes out the drift of the dark node.
let step  = 10e-9
let ton   = tlight + 1e-9
let toff  = tlight + 6e-9
let tstop = tlight + 10e-9
let width = 20e-9
alter @ipd[pulse] = [ 0 $&step $&tlight 100p 100p $&width 1 ]
tran 10p $&tstop 0 50p
meas tran sn_on  find v(xdut.SN) at=$&ton
meas tran sn_off find v(xdut.SN) at=$&toff
set run = $curplot
setplot const
let lit_rise = {$run}.sn_off - {$run}.sn_on
destroy $run
let zero = 0
alter @ipd[pulse] = [ 0 $&zero $&tlight 100p 100p $&width 1 ]
tran 10p $&tstop 0 50p
meas tran sn_on  find v(xdut.SN) at=$&ton
meas tran sn_off find v(xdut.SN) at=$&toff
set run = $curplot
setplot const
let dark_rise = {$run}.sn_off - {$run}.sn_on
destroy $run

* Figures
let threshold_5ns_ua     = thresholds[0] * 1e6
let threshold_10ns_ua    = thresholds[1] * 1e6
let threshold_100ns_ua   = thresholds[2] * 1e6
let sense_capacitance_ff = step * (toff - ton) / (lit_rise - dark_rise) * 1e15
print threshold_5ns_ua
print threshold_10ns_ua
print threshold_100ns_ua
print sense_capacitance_ff
.endc

.end
