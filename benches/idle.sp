idle : undriven front end from its operating point, oscillation check
* ----------------------------------------------------------------------------
* idle.sp : undriven front end held in one mode
* ----------------------------------------------------------------------------
* No drive at any port. A 50 ps kick of 1 mA at ANT and RFIN at 1 ns excites
* every loop; a stable front end rings down, so the swing over the last
* 100 ns stays far below a millivolt.
.include cells/palna_frontend.spice

.param mode_level=0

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
vmode    mode_src   0          {mode_level}
rmode    mode_src   MODE       50
rant     ANT        0          50
rin      RFIN       0          50
rout     RFOUT      0          50
ikickant 0          ANT        pulse(0 1m 1n 10p 10p 50p 1)
ikickin  0          RFIN       pulse(0 1m 1n 10p 10p 50p 1)

xdut ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA palna_frontend

.control
set num_threads=1
save v(ANT) v(RFOUT) v(xdut.P) v(xdut.lna_drn)
tran 5p 200n 0 5p
meas tran kick_pp pp v(RFOUT) from=1n to=5n
let kick_pp_mv = 1e3 * kick_pp
echo "kick_pp_mv = $&kick_pp_mv"
meas tran rfout_pp pp v(RFOUT) from=100n to=200n
meas tran ant_pp pp v(ANT) from=100n to=200n
meas tran drain_pp pp v(xdut.lna_drn) from=100n to=200n
meas tran pa_drain_pp pp v(xdut.P) from=100n to=200n
let rfout_pp_mv = 1e3 * rfout_pp
let ant_pp_mv = 1e3 * ant_pp
let lna_drain_pp_mv = 1e3 * drain_pp
let pa_drain_pp_mv = 1e3 * pa_drain_pp
echo "rfout_pp_mv = $&rfout_pp_mv"
echo "ant_pp_mv = $&ant_pp_mv"
echo "lna_drain_pp_mv = $&lna_drain_pp_mv"
echo "pa_drain_pp_mv = $&pa_drain_pp_mv"
.endc
.end
