stability : two-port S-parameters of each mode in the package, 0.05 to 40 GHz
* ----------------------------------------------------------------------------
* stability.sp : S-parameters of both modes for mu
* ----------------------------------------------------------------------------
* Two copies of the front end, one in each mode, each in its own package, so
* that one S-parameter sweep gives both two-ports: ports 1 and 2 are the
* receive antenna and RFOUT, ports 3 and 4 the transmit RFIN and antenna.
* Ports, sources and loads return to the board (node 0), which the ground
* down-bonds reach through the exposed paddle.
.include cells/palna_frontend.spice

* ----------------------------------------------------------------------------
* Bond inductances
* ----------------------------------------------------------------------------
* One bond each; VSS and VSSPA have two bonds in parallel, so each ground net
* sees half its bond. A zero bond is held at 1 fH for the simulator.
.param l_vdd_bond   = 0.5n
.param l_vddpa_bond = 0.5n
.param l_vss_bond   = 0.25n
.param l_vsspa_bond = 0.25n

.subckt stability_fixture ANT RFIN RFOUT vmode_level=0
vsup      vdd_pin    0          {vdd}
vsuppa    vddpa_pin  0          {vdd}
xbondvdd  vdd_pin    VDD        palna_supply_bond l={max(l_vdd_bond, 1e-15)}
xbondpa   vddpa_pin  VDDPA      palna_supply_bond l={max(l_vddpa_bond, 1e-15)}
xbondvss1 VSS                   palna_ground_bond l={max(l_vss_bond, 1e-15)}
xbondvss2 VSS                   palna_ground_bond l={max(l_vss_bond, 1e-15)}
xbondpa1  VSSPA                 palna_ground_bond l={max(l_vsspa_bond, 1e-15)}
xbondpa2  VSSPA                 palna_ground_bond l={max(l_vsspa_bond, 1e-15)}
iref      0          ibias_src  100u
rref      ibias_src  IBIAS      50
vmode     mode_src   0          {vmode_level}
rmode     mode_src   MODE       50
xdut ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA palna_frontend
.ends stability_fixture

* ----------------------------------------------------------------------------
* Receive
* ----------------------------------------------------------------------------
xrx      ant_rx     rfin_rx    rfout_rx   stability_fixture vmode_level=0
rin_rx   rfin_rx    0          50
vp1      ant_rx     0          dc 0 ac 1 portnum 1 z0 50
vp2      rfout_rx   0          dc 0 ac 0 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Transmit
* ----------------------------------------------------------------------------
xtx      ant_tx     rfin_tx    rfout_tx   stability_fixture vmode_level={vdd}
rout_tx  rfout_tx   0          50
vp3      rfin_tx    0          dc 0 ac 0 portnum 3 z0 50
vp4      ant_tx     0          dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
sp dec 40 0.05g 40g
let s_1_1_re = real(S_1_1)
let s_1_1_im = imag(S_1_1)
let s_1_2_re = real(S_1_2)
let s_1_2_im = imag(S_1_2)
let s_2_1_re = real(S_2_1)
let s_2_1_im = imag(S_2_1)
let s_2_2_re = real(S_2_2)
let s_2_2_im = imag(S_2_2)
let s_3_3_re = real(S_3_3)
let s_3_3_im = imag(S_3_3)
let s_3_4_re = real(S_3_4)
let s_3_4_im = imag(S_3_4)
let s_4_3_re = real(S_4_3)
let s_4_3_im = imag(S_4_3)
let s_4_4_re = real(S_4_4)
let s_4_4_im = imag(S_4_4)
let gain_rx = db(S_2_1)
let gain_tx = db(S_4_3)
meas sp rx_gain_peak_db max gain_rx
meas sp tx_gain_peak_db max gain_tx
set wr_singlescale
set wr_vecnames
wrdata stability.data s_1_1_re s_1_1_im s_1_2_re s_1_2_im s_2_1_re s_2_1_im s_2_2_re s_2_2_im
+ s_3_3_re s_3_3_im s_3_4_re s_3_4_im s_4_3_re s_4_3_im s_4_4_re s_4_4_im

* analysis CPU time, for the run-time record
rusage time
.endc
.end
