* photodiode junction capacitance bench
* ----------------------------------------------------------------------------
* benches/primitives/photodiode_cap.sp
* Small-signal capacitance of the extracted pd2nw diode at 1.8 V
* ----------------------------------------------------------------------------
*
* ngspice -b benches/primitives/photodiode_cap.sp, run from the repository root
*
* The include path is relative to the working directory, so the deck only
* finds the extracted cell from the repository root.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/photodiode.spice

* Conditions
.param vrev  = 1.8
.param fmeas = 1meg
.temp 27

* Both diodes reverse biased by vrev
* The 1 V ac source on VPB drives the PD to VPB capacitance, sensed at Vpd
Vpd      PD       0        dc 0
Vpb      VPB      0        dc {vrev} ac 1
Vnb      VNB      0        dc 0
Vnd      ND       0        dc {vrev}

* Cell under test
Xdut     PD       ND       VPB      VNB      photodiode

.ac lin 1 {fmeas} {fmeas}

.control
set num_threads = 1
run
* C = Im(I) / (2 pi f Vac), Vac = 1 V; I into the Vpd plus terminal
let pd_cap_ff = imag(i(vpd)) / (2 * pi * real(frequency)) * 1e15
echo "pd_cap_ff = $&pd_cap_ff"
.endc

.end
