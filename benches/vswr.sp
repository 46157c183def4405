vswr : transmit into a 3:1 VSWR antenna, device peak voltages
* ----------------------------------------------------------------------------
* vswr.sp : transmit into a mismatched antenna, device peaks
* ----------------------------------------------------------------------------
.include cells/palna_frontend.spice

* ----------------------------------------------------------------------------
* Supplies and package
* ----------------------------------------------------------------------------
* One element a bond. The ground down-bonds reach the board ground (node 0)
* through the exposed paddle, and every source and load returns there.
vsup      vdd_pin    0          {vdd}
vsuppa    vddpa_pin  0          {vdd}
xbondvdd  vdd_pin    VDD        palna_supply_bond
xbondpa   vddpa_pin  VDDPA      palna_supply_bond
xbondvss1 VSS                   palna_ground_bond
xbondvss2 VSS                   palna_ground_bond
xbondpa1  VSSPA                 palna_ground_bond
xbondpa2  VSSPA                 palna_ground_bond

* ----------------------------------------------------------------------------
* Reference, mode and receive load
* ----------------------------------------------------------------------------
iref     0          ibias_src  100u
rref     ibias_src  IBIAS      50
vmode    mode_src   0          {vdd}
rmode    mode_src   MODE       50
rout     RFOUT      0          50

* ----------------------------------------------------------------------------
* Antenna
* ----------------------------------------------------------------------------
* Gamma = gamma_mag at vswr_phase_deg, realised at the carrier as R in
* parallel with L (phases 0 to 180 degrees) or C (180 to 360 degrees), so
* that R alone returns ANT to ground at DC. gamma_mag is 0 for the .ac gain
* and 0.5 in the transient. Where the susceptance vanishes the unused
* element is left at 1 H or 1 aF.
.param vswr_phase_deg = 45
.param gamma_mag      = 0
.param ant_w0         = {2 * 3.14159265358979 * 2.44e9}
.param ant_phase      = {vswr_phase_deg * 3.14159265358979 / 180}
.param ant_den        = {1 + 2 * gamma_mag * cos(ant_phase) + gamma_mag * gamma_mag}
.param ant_r          = {50 * ant_den / (1 - gamma_mag * gamma_mag)}
.param ant_b          = {-2 * gamma_mag * sin(ant_phase) / (50 * ant_den)}
.param ant_l          = {ant_b < -1e-9 ? -1 / (ant_w0 * ant_b) : 1}
.param ant_c          = {ant_b > 1e-9 ? ant_b / ant_w0 : 1e-18}
rant     ANT        0          {ant_r}
lant     ANT        0          {ant_l}
cant     ANT        0          {ant_c}

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------
* Two plateaus, at 8 dBm - G and 1 dB above, G being the .ac gain into the
* matched antenna. Each lasts 88 ns, as in the tx bench, over three times the
* 27 ns time constant of the PA's gate bias at ss.
.param a0=0.1 a1=0.1
venv     env        0          pwl(0 0 4n 0 5n {a0} 92n {a0} 93n {a1} 180n {a1})
brf      rf_tran    0          v = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
vac      rf_ac      rf_tran    dc 0 ac 1
rs       rf_ac      rfin_x     50
vrfin    rfin_x     RFIN       0

* Time step of the transient, as the tx bench's
.param step_ps=5
vstep    step       0          {step_ps}

xdut ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA palna_frontend

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let gain_ac_db = db(2 * v(ANT))
echo "gain_ac_db = $&gain_ac_db"

let amp0 = sqrt(0.4 * exp(ln(10) * (8 - gain_ac_db) / 10))
let amp1 = sqrt(0.4 * exp(ln(10) * (9 - gain_ac_db) / 10))
let amp0 = real(amp0)
let amp1 = real(amp1)
alterparam a0 = $&amp0
alterparam a1 = $&amp1
alterparam gamma_mag = 0.5
reset

* nodes of the device probe table
set probes = ( v(VDD) v(VSS) v(VSSPA) v(xdut.vcas_lna) v(xdut.lna_gate) v(xdut.lna_src)
+ v(xdut.lna_mid) v(xdut.lna_drn) v(xdut.xlna.casg) v(xdut.xlna.clamp) v(xdut.xlna.transmit)
+ v(xdut.xlna.sw) v(xdut.xlna.lift) v(xdut.pa_gate) v(xdut.xpa.x) v(xdut.xpa.cg) v(xdut.P)
+ v(VDDPA) v(xdut.vcas_pa) v(xdut.xpa.stop) v(xdut.xpa.stop_gate) v(xdut.xpa.dd)
+ v(xdut.xbias.mode_bar) v(xdut.xbias.release_rc) v(xdut.xbias.release_leg) v(xdut.xbias.release_bar)
+ v(xdut.xbias.tx_late) v(xdut.xbias.rx_enable) v(xdut.xbias.rx_stack) )
save v(ANT) $probes
let step = @vstep[dc] * 1e-12
let step_ps = @vstep[dc]
echo "step_ps = $&step_ps"
tran $&step 180n 0 $&step
let antenna_r_ohm = @rant[resistance]
echo "antenna_r_ohm = $&antenna_r_ohm"
linearize v(ANT) $probes
set wr_singlescale
set wr_vecnames
wrdata vswr.data v(ANT) $probes

* analysis CPU time, for the run-time record
rusage time
.endc
.end
