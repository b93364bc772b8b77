* optical sensor noise bench
* ----------------------------------------------------------------------------
* benches/optical_sensor/noise.sp
* Sensing-node noise over one reset period
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Conditions
* gmin is lowered as in the dark bench, so that the junctions and not the
* simulator set the dark state.
.param   vdd      = 1.8
.param   tarm     = 10n
.param   cload    = 5f
.options gmin     = 1e-15
.options seed     = 1

* Supplies and bulk
Vpwr     VPWR     0        {vdd}
Vpb      VPB      0        {vdd}
Vgnd     VGND     0        0
Vnb      VNB      0        0

* Reset, then armed from tarm
Ven      EN_B     0        pulse({vdd} 0 {tarm} 100p 100p 1 2)

* Forcing source on SN, for the trip point and the value of Ihold
Vforce   force    0        0
Rforce   force    xdut.SN  1e30     noisy=0

* Hold current at the armed dark point; its 1 A ac is the .noise input
Ihold    xdut.SN  0        dc 0     ac 0

* Unit current across MP, for its transimpedance to SN
Iunit    ALARM_B  VPWR     dc 0     ac 0

* Transient noise sources, sized in the control section
* These are trrandom Gaussian sources, not trnoise: ngspice 45 seeds
* trnoise from its process id, so no seed repeats a trnoise run, while
* trrandom draws from the seed above. MS's share is the thermal noise of its
* drain resistance, which reaches SN through the drain junction and is flat
* at SN up to 10 GHz, so no white current across MS can stand for it. It
* enters as a voltage (Ims into 1 Ohm) on a 1 fF capacitor whose far end
* follows SN through Ems, which leaves SN unloaded in .op, .ac and .noise.
* All three sources are currents: with a noise voltage source among current
* ones, ngspice took 30 steps a sample instead of 4 once EN_B had fallen.
Imd      xdut.SN  VGND     dc 0     trrandom(2 1n 0 0 0)
Imp      ALARM_B  VPWR     dc 0     trrandom(2 1n 0 0 0)
Ims      0        msn      dc 0     trrandom(2 1n 0 0 0)
Rms      msn      0        1        noisy=0
Ems      mfar     msn      xdut.SN  0        1
Cms      mfar     xdut.SN  1f

* Two sky130_fd_sc_hd gate inputs and their wire
Cload    ALARM_B  0        {cload}

* Cell under test
Xdut     EN_B     ALARM_B  VPWR     VGND     VPB      VNB      optical_sensor

.control
set num_threads = 1

* Times
* nt is the largest sample time, in 20 ps steps, that keeps the calibration
* 10 % inside its lower limit on both netlists: at tt it reads 1.00 at
* 40 ps, 0.90 at 60 ps (0.89 on the schematic) and 0.83 at 80 ps (0.81).
* Most of the short-lag noise is white up to the 10 GHz end of the sweep, and
* a sample-and-hold source carries a flat density only well below 1 / nt.
* The dark run keeps each source's density at a 2 ns sample time, because at
* 40 ps its 10 us would take 40 s a run; the alarm hangs on SN's drift, not
* on its GHz floor.
let tarm    = 10e-9
let tread   = tarm + 100p + 10e-6
let period  = 10e-6
let lag     = 2e-9
let nt      = 60e-12
let nt_dark = 2e-9
let tstatic = 0.5e-6

* Seeds
* Every trrandom source draws from seed 1 (.options above), so a run repeats
* exactly. The post script prints the statistical spread of the ratio.

* Dark transient from reset, noise sources off
tran 1n $&tread 0 100n
meas tran sn_dark find v(xdut.SN) at=$&tread
let supply = v(VPWR)[0]
set run = $curplot
setplot const
let sn_dark = {$run}.sn_dark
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

* Armed dark point: the current that holds SN at its 10 us value
* Through 1 Ohm that current would be resolved only to about 1e-17 A, which
* at -40 C moves SN by 0.5 mV; 1 MOhm resolves it and drops under 30 uV.
alter rforce = 1e6
alter vforce dc = sn_dark
alter @ven[pulse] = [ 0 0 0 100p 100p 1 2 ]
op
let held = i(vforce)
set run = $curplot
setplot const
let ihold = {$run}.held
destroy $run

* The same point with Rforce open and Ihold in its place
alter rforce = 1e30
alter ihold dc = ihold
op
let sn_held = v(xdut.SN)
set run = $curplot
setplot const
let sn_held = {$run}.sn_held
destroy $run
let hold_error_uv = (sn_held - sn_dark) * 1e6
if abs(sn_held - sn_dark) > 1e-3
    echo "error: SN is at $&sn_held V with Ihold, more than 1 mV from its 10 us value $&sn_dark V"
    quit 1
end

* Spectrum at SN, 20 points a decade
alter ihold ac = 1
noise v(xdut.SN) ihold dec 20 1 10G 1
setplot previous
set spectrum = $curplot

* Main contributors, by Magic's instance names or the schematic's
set extracted = "$?&onoise.m.xdut.x2.msky130_fd_pr__nfet_01v8$?&onoise.m.xdut.x3.msky130_fd_pr__pfet_01v8$?&onoise.m.xdut.x1.msky130_fd_pr__pfet_01v8"
set schematic = "$?&onoise.m.xdut.xmd.msky130_fd_pr__nfet_01v8$?&onoise.m.xdut.xms.msky130_fd_pr__pfet_01v8$?&onoise.m.xdut.xmp.msky130_fd_pr__pfet_01v8"
if $extracted = 111
    set md = onoise.m.xdut.x2.msky130_fd_pr__nfet_01v8
    set ms = onoise.m.xdut.x3.msky130_fd_pr__pfet_01v8
    set mp = onoise.m.xdut.x1.msky130_fd_pr__pfet_01v8
else
    if $schematic = 111
        set md = onoise.m.xdut.xmd.msky130_fd_pr__nfet_01v8
        set ms = onoise.m.xdut.xms.msky130_fd_pr__pfet_01v8
        set mp = onoise.m.xdut.xmp.msky130_fd_pr__pfet_01v8
    else
        echo "error: the .noise summary names none of MD, MS and MP as X2, X3, X1 or XMD, XMS, XMP"
        quit 1
    end
end

* Densities at SN in V^2/Hz, for the post script
let sv    = onoise_spectrum^2
let sv_md = {$md}^2
let sv_ms = {$ms}^2
let sv_mp = {$mp}^2
set wr_vecnames
set wr_singlescale
option numdgt = 7
wrdata noise_spectrum.txt sv sv_md sv_ms sv_mp

* Sources from the densities
* Each device's density at SN over |Z|^2 is least where the device is
* white: its flicker noise lies below and its capacitively coupled share
* above. Z is SN's own impedance for MD and MS (1/|Z| is inoise over
* onoise, for Ihold's 1 A) and the transimpedance from Iunit for MP. MS's
* source is a voltage behind Cms, so its Z takes the factor 2 pi f Cms.
let zsn2 = (onoise_spectrum / inoise_spectrum)^2
let s_md = vecmin(sv_md / zsn2)
let s_ms = vecmin(sv_ms / (zsn2 * (2 * pi * frequency * 1e-15)^2))
alter ihold ac = 0
alter iunit ac = 1
ac dec 20 1 10G
let zmp2 = mag(v(xdut.SN))^2
set transfer = $curplot
setplot $spectrum
let s_mp = vecmin(sv_mp / {$transfer}.zmp2)
setplot const
let s_md = {$spectrum}.s_md
let s_ms = {$spectrum}.s_ms
let s_mp = {$spectrum}.s_mp
destroy $transfer
destroy $spectrum
if s_md <= 0 or s_ms <= 0 or s_mp <= 0
    echo "error: a source density is not positive (MD $&s_md, MS $&s_ms, MP $&s_mp)"
    quit 1
end
alter iunit ac = 0

* Static case: EN_B low, no light, SN held by Ihold
let na_md = sqrt(s_md / (2 * nt))
let na_ms = sqrt(s_ms / (2 * nt))
let na_mp = sqrt(s_mp / (2 * nt))
alter @imd[trrandom] = [ 2 $&nt 0 $&na_md 0 ]
alter @ims[trrandom] = [ 2 $&nt 0 $&na_ms 0 ]
alter @imp[trrandom] = [ 2 $&nt 0 $&na_mp 0 ]
save xdut.SN
tran $&nt $&tstatic 0 $&nt
wrdata noise_static.txt v(xdut.SN)
set run = $curplot
setplot const
destroy $run

* Dark run from reset with the same densities
let na_md = sqrt(s_md / (2 * nt_dark))
let na_ms = sqrt(s_ms / (2 * nt_dark))
let na_mp = sqrt(s_mp / (2 * nt_dark))
alter @imd[trrandom] = [ 2 $&nt_dark 0 $&na_md 0 ]
alter @ims[trrandom] = [ 2 $&nt_dark 0 $&na_ms 0 ]
alter @imp[trrandom] = [ 2 $&nt_dark 0 $&na_mp 0 ]
alter @ven[pulse] = [ $&vdd 0 $&tarm 100p 100p 1 2 ]
alter ihold dc = 0
save ALARM_B VPWR
tran $&nt_dark $&tread 0 $&nt_dark

* Alarms: ALARM_B falls through VDD/2, and low at the start counts as one
let low     = v(ALARM_B) lt (v(VPWR)[0] / 2)
let last    = length(low) - 1
let before  = last - 1
let later   = low[1,$&last]
let earlier = low[0,$&before]
let falls   = low[0] + floor(mean(later gt earlier) * length(later) + 0.5)
set run = $curplot
setplot const
let dark_alarms = {$run}.falls
destroy $run

* Values for the post script
wrdata noise_point.txt sn_dark trip period lag nt

* Figures
let margin_mv     = (trip - sn_dark) * 1e3
let trip_point_mv = trip * 1e3
let sn_10us_mv    = sn_dark * 1e3
let ihold_fa      = ihold * 1e15
let md_noise_fa   = sqrt(s_md) * 1e15
let ms_noise_nv   = sqrt(s_ms) * 1e9
let mp_noise_pa   = sqrt(s_mp) * 1e12
print sn_10us_mv
print trip_point_mv
print margin_mv
print ihold_fa
print hold_error_uv
print md_noise_fa
print ms_noise_nv
print mp_noise_pa
print dark_alarms
.endc

.end
