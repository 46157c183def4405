frontend : receive, transmit burst on the mode edge, receive again
* ----------------------------------------------------------------------------
* frontend.sp : whole front end through a mode sequence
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
iref     0          ibias_src  100u
rref     ibias_src  IBIAS      50

* ----------------------------------------------------------------------------
* Mode sequence: receive, transmit from 60 ns for burst_ns, receive
* ----------------------------------------------------------------------------
* The run ends 150 ns after the burst. burst_ns reaches the control section
* as the value of vburst.
.param burst_ns=140 drive_dbm=-5
vburst   burst      0          {burst_ns}
vmode    mode_src   0          pwl(0 0 60n 0 61n {vdd} {(60 + burst_ns) * 1n} {vdd} {(61 + burst_ns) * 1n} 0)
rmode    mode_src   MODE       50

* Receive tone at -40 dBm available, present throughout.
vant     ant_src    0          sin(0 6.3246m 2.44g)
rant     ant_src    ANT        50

* Transmit burst of drive_dbm available, starting on the mode edge.
venv     env        0          pwl(0 0 60n 0 61n {sqrt(0.4 * pwr(10, drive_dbm / 10))}
+                              {(60 + burst_ns) * 1n} {sqrt(0.4 * pwr(10, drive_dbm / 10))} {(61 + burst_ns) * 1n} 0)
brf      rf_src     0          v = v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
rs       rf_src     RFIN       50
rout     RFOUT      0          50

xdut ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA palna_frontend

.control
set num_threads=1
save v(ANT) v(RFOUT) v(MODE) v(xdut.lna_gate) v(xdut.lna_src) v(xdut.lna_drn) v(xdut.lna_mid) v(xdut.xlna.casg)
let burst_ns = @vburst[dc]
echo "burst_ns = $&burst_ns"
let stop = (210 + burst_ns) * 1e-9
tran 5p $&stop 0 5p
let vgs1 = v(xdut.lna_gate) - v(xdut.lna_src)
let vgd1 = v(xdut.lna_gate) - v(xdut.lna_mid)
let vgs2 = v(xdut.xlna.casg) - v(xdut.lna_mid)
let vgd2 = v(xdut.xlna.casg) - v(xdut.lna_drn)
linearize v(ANT) v(RFOUT) v(MODE) vgs1 vgd1 vgs2 vgd2
set wr_singlescale
set wr_vecnames
wrdata frontend.data v(ANT) v(RFOUT) v(MODE) vgs1 vgd1 vgs2 vgd2
.endc
.end
