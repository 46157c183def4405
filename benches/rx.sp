rx : receive gain, match, noise and power of the front end
* ----------------------------------------------------------------------------
* rx.sp : receive gain, match, noise and DC power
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
iref     0         ibias_src  100u
rref     ibias_src IBIAS      50
vmode    mode_src  0          0
rmode    mode_src  MODE       50

* The antenna port is the noise source: held silent so that F refers to 290 K.
vant     ant_src   0          dc 0 ac 1
rant     ant_src   ANT        50 noisy=0
rin      RFIN      0          50
rout     RFOUT     0          50 noisy=0

xdut ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA palna_frontend

.control
set num_threads=1
op
let lna_ma = 1e3 * abs(l.xdut.xl_ld.l1#branch)
echo "lna_ma = $&lna_ma"

* band
ac lin 11 2.40g 2.4835g
let gain = db(2 * v(RFOUT))
let s11 = db(2 * v(ANT) - 1)
meas ac gain_min_db min gain
meas ac gain_max_db max gain
meas ac s11_max_db max s11

* the model's band, 10 MHz steps through the carrier
set wr_singlescale
set wr_vecnames
ac lin 31 2.30g 2.60g
let gain_wide = db(2 * v(RFOUT))
let s11_wide = db(2 * v(ANT) - 1)
wrdata rx_band.data gain_wide s11_wide
* ngspice numbers the noise plots after the ac plots here, so the spectrum
* is taken as the plot before the integrated one.
noise v(RFOUT) vant lin 31 2.30g 2.60g
setplot previous
wrdata rx_noise.data inoise_spectrum

* DC power from a transient, averaged over its last 20 ns
save i(vsup) i(vsuppa) v(vdd_pin) l.xdut.xl_ld.l1#branch
tran 50p 100n
let pdc = v(vdd_pin) * (-i(vsup) - i(vsuppa)) + v(vdd_pin) * 100u
meas tran pdc_w avg pdc from=80n to=100n
let pdc_mw = 1e3 * pdc_w
echo "pdc_mw = $&pdc_mw"
let ilna = abs(l.xdut.xl_ld.l1#branch)
meas tran lna_tran_a avg ilna from=80n to=100n
let lna_tran_ma = 1e3 * lna_tran_a
echo "lna_tran_ma = $&lna_tran_ma"

* analysis CPU time, for the run-time record
rusage time
.endc
.end
