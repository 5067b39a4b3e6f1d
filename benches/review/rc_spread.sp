res_xhigh_po and cap_mim_m3_1 corner spread
* run from the project root: sed "s|\$PDK_ROOT|$PDK_ROOT|g" benches/review/rc_spread.sp | ngspice -b

* set kit switches
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.param mismatch_factor=1

* Only the high-side parameter files are loaded, and corner_factor is stepped
* through 0 (tt), 1 (ss, res and cap high) and -1 (ff, res low) with alterparam.
* The kit's low files move the xhigh_po sheet and head resistance and sw_polycd
* by exactly minus the high step, so -1 gives the ff resistor. The MIM area term
* is not symmetric (+2.3e-16, -2.2e-16), so no low capacitance is read here.
.param corner_factor=0
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice"

* load passive models only
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"

* Hold 0.1 V on r0 with r1 and the body at ground, so the kit's voltage and
* substrate terms stay at their reference values.
vr r 0 dc 0.1
xres r 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20

* bias MIM unit
vc c 0 dc 0 ac 1
xcap c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
echo "res_xhigh_po_0p69, l = 20 um"
echo "cap_mim_m3_1, 10 um x 10 um"

* run tt corner
echo "corner tt"
option temp=27
op
let value = 0.1/(-vr#branch)
set r_tt_27 = $&value
ac lin 1 1meg 1meg
let value = imag(-vc#branch)/(2*pi*1e6)
set c_tt = $&value
option temp=-40
op
let value = 0.1/(-vr#branch)
set r_tt_m40 = $&value
option temp=125
op
let value = 0.1/(-vr#branch)
set r_tt_125 = $&value

* run ss corner, res and cap high
echo "corner ss, res and cap high"
alterparam corner_factor=1
reset
option temp=-40
op
let value = 0.1/(-vr#branch)
set r_ss_m40 = $&value
ac lin 1 1meg 1meg
let value = imag(-vc#branch)/(2*pi*1e6)
set c_ss = $&value
option temp=125
op
let value = 0.1/(-vr#branch)
set r_ss_125 = $&value

* run ff corner, res low
echo "corner ff, res low"
alterparam corner_factor=-1
reset
option temp=125
op
let value = 0.1/(-vr#branch)
set r_ff_125 = $&value
option temp=-40
op
let value = 0.1/(-vr#branch)
set r_ff_m40 = $&value

* report ratios to tt at 27 C
echo "r_nominal_ohm = $r_tt_27"
echo "c_nominal_f = $c_tt"
let r_tt_m40 = $r_tt_m40/$r_tt_27
let r_tt_125 = $r_tt_125/$r_tt_27
let r_ss_m40 = $r_ss_m40/$r_tt_27
let r_ff_125 = $r_ff_125/$r_tt_27
let c_ss = $c_ss/$c_tt
let rc_ss_m40 = r_ss_m40*c_ss
print r_tt_m40 r_tt_125 r_ss_m40 r_ff_125 c_ss rc_ss_m40

* Report a trim code held from -40 to 125 C. Note that ngspice drops the
* model card's tc1 and tc2 on the xhigh_po body, whose value depends on
* v(t1,t2), so only the heads follow temperature and these stay near 1.
let drift_tt = $r_tt_125/$r_tt_m40
let drift_ss = $r_ss_125/$r_ss_m40
let drift_ff = $r_ff_125/$r_ff_m40
print drift_tt drift_ss drift_ff
.endc

.end
