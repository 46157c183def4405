tx : transmit output, compression, PAE and off-LNA stress
* ----------------------------------------------------------------------------
* tx.sp : transmit plateaus, compression, PAE and stress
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
* Reference, mode and ports
* ----------------------------------------------------------------------------
iref     0          ibias_src  100u
rref     ibias_src  IBIAS      50
vmode    mode_src   0          {vdd}
rmode    mode_src   MODE       50
rant     ANT        0          50
rout     RFOUT      0          50

* Drive plateaus at 8 dBm - G - 3.0, - 1.5, + 0, + 0.5 and + 1.0 dB,
* amplitudes set from the .ac gain in the control section below. The lowest
* two keep 8 dBm bracketed when the class-AB gain expands by up to 3 dB over
* its .ac value, as it does under mismatch. overdrive_db raises all five,
* for stress runs outside sign-off.
* Each plateau lasts 88 ns, because every step of drive moves the PA's gate
* bias, which settles with 27 ns at ss. The figures are taken over the last
* 4.8 ns of each, 83 ns after its step.
.param a0=0.1 a1=0.1 a2=0.1 a3=0.1 a4=0.1 overdrive_db=0
vover    over       0          {overdrive_db}
venv     env        0          pwl(0 0 4n 0 5n {a0} 92n {a0} 93n {a1} 180n {a1} 181n {a2}
+                                  268n {a2} 269n {a3} 356n {a3} 357n {a4} 444n {a4})
brf      rf_tran    0          v = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
vac      rf_ac      rf_tran    dc 0 ac 1
rs       rf_ac      rfin_x     50
vrfin    rfin_x     RFIN       0

* Time step. Against 2 ps at tt and ss_cold, 5 ps moved the output and the
* compression by at most 0.02 dB and the PAE by 0.02 points, in 40 % of the
* CPU time.
.param step_ps=5
vstep    step       0          {step_ps}

xdut ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA palna_frontend

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let gain_ac_db = db(2 * v(ANT))
echo "gain_ac_db = $&gain_ac_db"

let steps = vector(5)
let steps[0] = -3.0
let steps[1] = -1.5
let steps[2] = 0
let steps[3] = 0.5
let steps[4] = 1.0
let overdrive_db = @vover[dc]
echo "overdrive_db = $&overdrive_db"
let amp = sqrt(0.4 * exp(ln(10) * (8 - gain_ac_db + overdrive_db + steps) / 10))
let amp0 = amp[0]
let amp1 = amp[1]
let amp2 = amp[2]
let amp3 = amp[3]
let amp4 = amp[4]
alterparam a0 = $&amp0
alterparam a1 = $&amp1
alterparam a2 = $&amp2
alterparam a3 = $&amp3
alterparam a4 = $&amp4
reset

* nodes of the device probe table
set probes = ( v(VDD) v(VSS) v(VSSPA) v(xdut.vcas_lna) v(xdut.lna_gate) v(xdut.lna_src)
+ v(xdut.lna_mid) v(xdut.lna_drn) v(xdut.xlna.casg) v(xdut.xlna.clamp) v(xdut.xlna.transmit)
+ v(xdut.xlna.sw) v(xdut.xlna.lift) v(xdut.pa_gate) v(xdut.xpa.x) v(xdut.xpa.cg) v(xdut.P)
+ v(VDDPA) v(xdut.vcas_pa) v(xdut.xpa.stop) v(xdut.xpa.stop_gate) v(xdut.xpa.dd)
+ v(xdut.xbias.mode_bar) v(xdut.xbias.release_rc) v(xdut.xbias.release_leg) v(xdut.xbias.release_bar)
+ v(xdut.xbias.tx_late) v(xdut.xbias.rx_enable) v(xdut.xbias.rx_stack) )
save v(ANT) v(RFIN) i(vrfin) i(vsup) i(vsuppa) v(vdd_pin) l.xdut.xl_ld.l1#branch $probes
let step = @vstep[dc] * 1e-12
let step_ps = @vstep[dc]
echo "step_ps = $&step_ps"
tran $&step 444n 0 $&step
let pdc = v(vdd_pin) * (-i(vsup) - i(vsuppa) + 100u)
* signed average, so that the carrier in the drain coil cancels
let ilna = l.xdut.xl_ld.l1#branch
meas tran lna_a avg ilna from=439n to=444n
let lna_ua = 1e6 * abs(lna_a)
echo "lna_ua = $&lna_ua"
linearize v(ANT) v(RFIN) i(vrfin) pdc $probes
set wr_singlescale
set wr_vecnames
wrdata tx_plateaus.data v(ANT) v(RFIN) i(vrfin) pdc $probes

* analysis CPU time, for the run-time record
rusage time
.endc
.end
