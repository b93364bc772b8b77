* optical sensor flip-flop bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/flipflop.sp
* Flip currents of dfxtp_1 over the alarm thresholds
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
* gmin as in the other sensor benches, so that the thresholds here are the
* pulse bench's.
.param   vdd      = 1.8
.param   cload    = 5f
.options gmin     = 1e-15

* Supplies and bulk
Vpwr     VPWR     0        {vdd}
Vpb      VPB      0        {vdd}
Vgnd     VGND     0        0
Vnb      VNB      0        0

* Sensor, armed from 10 ns, light into SN as in the pulse bench
Ven      EN_B     0        pulse({vdd} 0 10n 100p 100p 1 2)
Ipd      VPB      xdut.SN  pulse(0 0 20n 100p 100p 100n 1)
Cload    ALARM_B  0        {cload}
Xdut     EN_B     ALARM_B  VPWR     VGND     VPB      VNB      optical_sensor

* Flip-flop; the control section sets D and CLK for each held state
Vd       D        0        0
Vclk     CLK      0        pwl(0 0 2n 0 2.1n 0 6n 0 6.1n 0)
Cq       Q        0        {cload}
Xff      CLK      D        VGND     VNB      VPB      VPWR     Q        sky130_fd_sc_hd__dfxtp_1

* Drain junctions
* One source for each source or drain net of the extracted cell and each
* diffusion type on it. n+ in the p-substrate sinks its node to VNB, p+ in
* the n-well sources VPB into its node.
Ip_a_891_413    VPB             xff.a_891_413   pulse(0 0 20n 100p 100p 100n 1)
In_a_891_413    xff.a_891_413   VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_975_413    VPB             xff.a_975_413   pulse(0 0 20n 100p 100p 100n 1)
In_a_1017_47    xff.a_1017_47   VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_1059_315   VPB             xff.a_1059_315  pulse(0 0 20n 100p 100p 100n 1)
In_a_1059_315   xff.a_1059_315  VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_q            VPB             Q               pulse(0 0 20n 100p 100p 100n 1)
In_q            Q               VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_634_159    VPB             xff.a_634_159   pulse(0 0 20n 100p 100p 100n 1)
In_a_634_159    xff.a_634_159   VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_466_413    VPB             xff.a_466_413   pulse(0 0 20n 100p 100p 100n 1)
In_a_466_413    xff.a_466_413   VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_561_413    VPB             xff.a_561_413   pulse(0 0 20n 100p 100p 100n 1)
In_a_592_47     xff.a_592_47    VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_381_47     VPB             xff.a_381_47    pulse(0 0 20n 100p 100p 100n 1)
In_a_381_47     xff.a_381_47    VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_27_47      VPB             xff.a_27_47     pulse(0 0 20n 100p 100p 100n 1)
In_a_27_47      xff.a_27_47     VNB             pulse(0 0 20n 100p 100p 100n 1)
Ip_a_193_47     VPB             xff.a_193_47    pulse(0 0 20n 100p 100p 100n 1)
In_a_193_47     xff.a_193_47    VNB             pulse(0 0 20n 100p 100p 100n 1)

.control
set num_threads = 1

* Junctions, in the order of the source lines
* The first is the p+ drain on the slave node, which must flip with CLK 0
* and Q 0.
set junctions = ( ip_a_891_413 in_a_891_413 ip_a_975_413 in_a_1017_47 ip_a_1059_315 in_a_1059_315 ip_q in_q ip_a_634_159 in_a_634_159 ip_a_466_413 in_a_466_413 ip_a_561_413 in_a_592_47 ip_a_381_47 in_a_381_47 ip_a_27_47 in_a_27_47 ip_a_193_47 in_a_193_47 )
set nodes     = ( xff.a_891_413 xff.a_891_413 xff.a_975_413 xff.a_1017_47 xff.a_1059_315 xff.a_1059_315 q q xff.a_634_159 xff.a_634_159 xff.a_466_413 xff.a_466_413 xff.a_561_413 xff.a_592_47 xff.a_381_47 xff.a_381_47 xff.a_27_47 xff.a_27_47 xff.a_193_47 xff.a_193_47 )
compose pushes_up values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let junction_count = 20

* Held states, CLK and Q (D equal to Q)
compose state_clk values 0 0 1 1
compose state_q   values 0 1 0 1
let state_count = 4

* Search limits
* Bisection in log steps until the bracket is within 2 %. The sensor's
* limits are the pulse bench's. A flip-flop pair is first screened at 2 %
* below the least flip current found so far, and bisected only if it flips
* there; every_pair = 1 bisects every pair to its own figure instead.
let ratio       = 1.02
let floor       = 1e-9
let ceiling     = 20e-6
let flip_floor  = 1e-6
let flip_ceil   = 1e-3
let every_pair  = 0
let tlight      = 20e-9
let tlevel      = 19.9e-9
let read_delay  = 30e-9
let sensor_step = 50e-12
let flip_step   = 1e-9
compose widths values 100e-9 10e-9

* Supply, for the levels below
op
let supply = v(VPWR)
set run = $curplot
setplot const
let vdd  = {$run}.supply
let half = vdd / 2
destroy $run

* Node levels of every held state just before the light
let levels = vector(state_count * junction_count)
let state = 0
while state < state_count
    let d_level = state_q[state] * vdd
    let clk_end = state_clk[state] * vdd
    alter vd dc = $&d_level
    alter @vclk[pwl] = [ 0 0 2n 0 2.1n $&vdd 6n $&vdd 6.1n $&clk_end ]
    tran 10p $&tlight 0 $&flip_step
    let q_last = v(q)[length(time) - 1]
    let reached = time[length(time) - 1]
    set run = $curplot
    setplot const
    let q_level = {$run}.q_last
    let reached = {$run}.reached
    if reached lt tlight * 0.999
        echo "error: the transient that sets held state $&state stopped at $&reached s"
        quit 1
    end
    if abs(q_level - d_level) gt half
        echo "error: the flip-flop did not take its held state $&state (Q $&q_level V, D $&d_level V)"
        quit 1
    end
    let junction = 1
    while junction le junction_count
        setplot $run
        meas tran level find v($nodes[$&junction]) at=$&tlevel
        setplot const
        let levels[state * junction_count + junction - 1] = {$run}.level
        let junction = junction + 1
    end
    destroy $run
    let state = state + 1
end

* Searches
* Task 0 is the sensor's threshold, tasks 1 to 80 are the junction and
* state pairs, and tasks 81 and 82 confirm the least flip current at 2 %
* above and below.
let task_count     = 1 + state_count * junction_count + 2
let thresholds     = vector(2)
let least_flips    = vector(2)
let known_flips    = vector(2)
let width_index    = 0
while width_index < 2
    let width          = widths[width_index]
    let width_ns       = width * 1e9
    let least          = flip_ceil
    let least_state    = 0
    set least_source   = none
    let flipped_any    = 0
    let known_searched = 0
    let task           = 0
    while task < task_count
        let skip = 0

        * Task set-up: source, held state, limits
        if task = 0
            set source = ipd
            let state  = 0
            let bottom = floor
            let top    = ceiling
            let step   = sensor_step
            let tstop  = tlight + width + 5e-9
        else
            let pair  = task - 1
            let state = 0
            while pair ge junction_count
                let pair  = pair - junction_count
                let state = state + 1
            end
            * Inside a list index ngspice reads a vector's name only up to
            * its first underscore, so the index vector has none.
            let junction = pair + 1
            set source = $junctions[$&junction]
            if task gt state_count * junction_count
                set source = $least_source
                let state  = least_state
            end
            let level  = levels[state * junction_count + pair]
            let bottom = flip_floor
            let top    = flip_ceil
            if every_pair = 0
                if task gt 1
                    let top = least / ratio
                end
            end
            let step   = flip_step
            let tstop  = tlight + width + 200e-12 + read_delay + 0.5e-9
            if task le state_count * junction_count
                let moves = (pushes_up[pair] eq 1) * (level lt half) + (pushes_up[pair] eq 0) * (level gt half)
                if moves = 0
                    let skip = 1
                end
            end
            if task gt state_count * junction_count
                let skip = (flipped_any eq 0)
            end
            if task = state_count * junction_count + 1
                let top = least * ratio
            end
            if task = state_count * junction_count + 2
                let top = least / ratio
            end
        end
        if skip = 0
            let d_level = state_q[state] * vdd
            let clk_end = state_clk[state] * vdd
            alter vd dc = $&d_level
            alter @vclk[pwl] = [ 0 0 2n 0 2.1n $&vdd 6n $&vdd 6.1n $&clk_end ]

            * Bisection: the top, then the bottom, then log midpoints
            let amp   = top
            let low   = bottom
            let high  = top
            let found = 0
            let tried = 0
            while tried < 40
                alter @{$source}[pulse] = [ 0 $&amp $&tlight 100p 100p $&width 1 ]
                tran 10p $&tstop 0 $&step
                set run = $curplot
                setplot const
                let reached = {$run}.time[length({$run}.time) - 1]
                if reached lt tstop * 0.999
                    echo "error: the transient of $source at $&amp A stopped at $&reached s"
                    quit 1
                end
                setplot $run
                if task = 0
                    meas tran lowest min v(ALARM_B) from=$&tlight to=$&tstop
                    setplot const
                    let event = {$run}.lowest lt half
                else
                    meas tran q_end find v(q) at=$&tstop
                    setplot const
                    let event = abs({$run}.q_end - d_level) gt half
                end
                destroy $run
                alter @{$source}[pulse] = [ 0 0 $&tlight 100p 100p $&width 1 ]
                let tried = tried + 1

                * confirmations take one run each
                if task gt state_count * junction_count
                    let found = event
                    break
                end
                if tried = 1
                    if event = 0
                        break
                    end
                    let amp = low
                else
                    if tried = 2
                        if event = 1
                            let high = low
                            let found = 1
                            break
                        end
                    else
                        if event = 1
                            let high = amp
                        else
                            let low = amp
                        end
                    end
                    if high / low le ratio
                        let found = 1
                        break
                    end
                    let amp = sqrt(low * high)
                end
            end
            if tried ge 40
                echo "error: the search on $source did not close in 40 runs"
                quit 1
            end

            * Results
            let current_ua = high * 1e6
            let top_ua     = top * 1e6
            let clk_state  = state_clk[state]
            let q_state    = state_q[state]
            if task = 0
                if found = 0
                    echo "note: no alarm at the 20 uA ceiling for width $&width_ns ns, so the ceiling is printed as the threshold"
                end
                let thresholds[width_index] = high
            end
            if task ge 1
                if task le state_count * junction_count
                    if found = 1
                        let flipped_any = 1
                        if high lt least
                            let least       = high
                            let least_state = state
                            set least_source = $source
                        end
                        echo "pair $source CLK $&clk_state Q $&q_state, $&width_ns ns: flips at $&current_ua uA"
                    else
                        echo "pair $source CLK $&clk_state Q $&q_state, $&width_ns ns: no flip up to $&top_ua uA"
                    end
                    if task = 1
                        let known_searched = 1
                        let known_flips[width_index] = high * found
                    end
                end
            end
            if task = state_count * junction_count + 1
                if found = 0
                    echo "error: the least flip at $&width_ns ns did not hold at 2 % above it"
                    quit 1
                end
            end
            if task = state_count * junction_count + 2
                if found = 1
                    echo "error: the least flip at $&width_ns ns also happened 2 % below it"
                    quit 1
                end
            end
        end
        let task = task + 1
    end
    if flipped_any = 0
        echo "error: no pair flipped at $&width_ns ns"
        quit 1
    end
    if known_searched = 0
        echo "error: the p+ drain on a_891_413 with CLK 0 and Q 0 was not searched at $&width_ns ns, as its node was not low"
        quit 1
    end
    if known_flips[width_index] = 0
        echo "error: the p+ drain on a_891_413 with CLK 0 and Q 0 did not flip at $&width_ns ns"
        quit 1
    end
    let least_flips[width_index] = least
    let clk_state = state_clk[least_state]
    let q_state   = state_q[least_state]
    echo "least at $&width_ns ns: $least_source with CLK $&clk_state and Q $&q_state"
    let width_index = width_index + 1
end

* Figures
let threshold_100ns_ua = thresholds[0] * 1e6
let threshold_10ns_ua  = thresholds[1] * 1e6
let flip_100ns_ua      = least_flips[0] * 1e6
let flip_10ns_ua       = least_flips[1] * 1e6
let known_100ns_ua     = known_flips[0] * 1e6
let known_10ns_ua      = known_flips[1] * 1e6
let flip_ratio         = least_flips[0] / thresholds[0]
let flip_ratio_10ns    = least_flips[1] / thresholds[1]
print threshold_100ns_ua
print threshold_10ns_ua
print flip_100ns_ua
print flip_10ns_ua
print known_100ns_ua
print known_10ns_ua
print flip_ratio
print flip_ratio_10ns
.endc

.end
