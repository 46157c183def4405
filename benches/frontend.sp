frontend : receive, transmit burst across both mode edges, receive again
* ----------------------------------------------------------------------------
* frontend.sp : whole front end through a mode sequence
* ----------------------------------------------------------------------------
.include cells/palna_frontend.spice

* ----------------------------------------------------------------------------
* Supplies and package
* ----------------------------------------------------------------------------
* One element a bond. The ground down-bonds reach the board ground (node 0)
* through the exposed paddle, and every source and load returns there. Each
* ground net has two bonds in parallel, and l_vsspa_bond = 0.5n stands for
* one of the two VSSPA bonds lost. A zero bond is held at 1 fH for the
* simulator.
.param l_vss_bond   = 0.25n
.param l_vsspa_bond = 0.25n
vsup      vdd_pin    0          {vdd}
vsuppa    vddpa_pin  0          {vdd}
xbondvdd  vdd_pin    VDD        palna_supply_bond
xbondpa   vddpa_pin  VDDPA      palna_supply_bond
xbondvss1 VSS                   palna_ground_bond l={max(l_vss_bond, 1e-15)}
xbondvss2 VSS                   palna_ground_bond l={max(l_vss_bond, 1e-15)}
xbondpa1  VSSPA                 palna_ground_bond l={max(l_vsspa_bond, 1e-15)}
xbondpa2  VSSPA                 palna_ground_bond l={max(l_vsspa_bond, 1e-15)}
iref     0          ibias_src  100u
rref     ibias_src  IBIAS      50

* ----------------------------------------------------------------------------
* Mode sequence
* ----------------------------------------------------------------------------
* MODE rises at 50 ns and falls burst_ns later. The receive window opens at
* least 100 ns after the fall and 10 ns after the carrier has gone, and the
* run ends 1 ns after its 20 ns. Its DC level is transmit, because the .ac
* gain that sets the drive is taken in transmit. The transient starts from
* the pwl's receive level.
* The burst's last 5 ns give the settled transmit amplitude. A 122 ns burst,
* three PA bias time constants after the latest enable and read over its
* last 10 ns, left it 0.29 dB below the tx bench at ss_cold, because the PA
* starts from off and VB_PA settles in palna_bias as well.
.param burst_ns        = 160
.param carrier_lead_ns = 30
.param carrier_lag_ns  = 100
vburst   burst      0          {burst_ns}
vlead    lead       0          {carrier_lead_ns}
vlag     lag        0          {carrier_lag_ns}
vrun     run        0          {50 + burst_ns + max(100, carrier_lag_ns + 10) + 21}
vmode    mode_src   0          dc {vdd} pwl(0 0 50n 0 51n {vdd} {(50 + burst_ns) * 1n} {vdd}
+                              {(51 + burst_ns) * 1n} 0)
rmode    mode_src   MODE       50

* ----------------------------------------------------------------------------
* Ports
* ----------------------------------------------------------------------------
* Receive tone at -40 dBm available, present throughout
vant     ant_src    0          sin(0 6.3246m 2.44g)
rant     ant_src    ANT        50
rout     RFOUT      0          50

* Transmit carrier at the tx bench's top plateau, 8 dBm - G + 1 dB available,
* G being this bench's own .ac gain. It rises carrier_lead_ns before the
* transmit edge and falls carrier_lag_ns after the receive edge.
.param drive_amp = 0.1
venv     env        0          pwl(0 0 {(50 - carrier_lead_ns) * 1n} 0 {(51 - carrier_lead_ns) * 1n} {drive_amp}
+                              {(50 + burst_ns + carrier_lag_ns) * 1n} {drive_amp}
+                              {(51 + burst_ns + carrier_lag_ns) * 1n} 0)
brf      rf_tran    0          v = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
vac      rf_ac      rf_tran    dc 0 ac 1
rs       rf_ac      RFIN       50

xdut ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA palna_frontend

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let gain_ac_db = db(2 * v(ANT))
echo "gain_ac_db = $&gain_ac_db"
let drive_dbm = 9 - gain_ac_db
echo "drive_dbm = $&drive_dbm"
let amp = real(sqrt(0.4 * exp(ln(10) * drive_dbm / 10)))
alterparam drive_amp = $&amp
reset

let burst_ns = @vburst[dc]
let carrier_lead_ns = @vlead[dc]
let carrier_lag_ns = @vlag[dc]
echo "burst_ns = $&burst_ns"
echo "carrier_lead_ns = $&carrier_lead_ns"
echo "carrier_lag_ns = $&carrier_lag_ns"
let stop = @vrun[dc] * 1e-9

* nodes of the device probe table
set probes = ( v(VDD) v(VSS) v(VSSPA) v(xdut.vcas_lna) v(xdut.lna_gate) v(xdut.lna_src)
+ v(xdut.lna_mid) v(xdut.lna_drn) v(xdut.xlna.casg) v(xdut.xlna.clamp) v(xdut.xlna.transmit)
+ v(xdut.xlna.sw) v(xdut.xlna.lift) v(xdut.pa_gate) v(xdut.xpa.x) v(xdut.xpa.cg) v(xdut.P)
+ v(VDDPA) v(xdut.vcas_pa) v(xdut.xpa.stop) v(xdut.xpa.stop_gate) v(xdut.xpa.dd)
+ v(xdut.xbias.mode_bar) v(xdut.xbias.release_rc) v(xdut.xbias.release_leg) v(xdut.xbias.release_bar)
+ v(xdut.xbias.tx_late) v(xdut.xbias.rx_enable) v(xdut.xbias.rx_stack) )
save v(ANT) v(RFOUT) $probes
tran 5p $&stop 0 5p
linearize v(ANT) v(RFOUT) $probes
set wr_singlescale
set wr_vecnames
wrdata frontend.data v(ANT) v(RFOUT) $probes

* analysis CPU time, for the run-time record
rusage time
.endc
.end
