lna : palna_lna transducer gain from the network source into 50 ohm
* ----------------------------------------------------------------------------
* lna.sp : LNA core gain and output tank resonance
* ----------------------------------------------------------------------------
* Two copies of the LNA with their coils: copy a is driven from the source
* impedance that the network presents at N, copy b is driven by a current
* into its drain with the same source at its input. The tank resonance is
* the frequency at which copy b's drain impedance has zero phase. Each copy
* carries the top level's route estimates at IN, DRN, OUT and LD, which stay
* in the front end once the LNA is drawn.
* Each copy sits in its own package: VDD through a supply bond and VSS
* through two down-bonds. L_S, the reference diode and the route loads
* return to the chip's VSS, the sources and loads to the board (node 0).

* The source reactance z_n_im is a fixed 10 nH coil in series with a
* capacitor sized for the carrier, which covers any z_n_im below +153 ohm.
.param fc     = 2.44e9
.param twopi  = 6.283185307
.param l_fix  = 10n
.param c_fix  = {1/(twopi*fc*(twopi*fc*l_fix - z_n_im))}

* ----------------------------------------------------------------------------
* Copy a: gain
* ----------------------------------------------------------------------------
vsupa    vdd_pin_a  0          {vdd}
xbvdda   vdd_pin_a  vdda       palna_supply_bond
xbvssa1  vssa                  palna_ground_bond
xbvssa2  vssa                  palna_ground_bond
irefa    0          vba        100u
xdioda   vba        vba        vssa   vssa   sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xlnaa    ina ga gatea srca mida drna lda outa vba vdda vdda vssa  palna_lna
rgatea   ga         gatea      {rg_lna}
xlsa     srca       vssa       palna_coil  l={l_s}
xllda    lda        drna       palna_coil  l={l_ld}
xlga     na         ina        palna_coil  l={l_g}

* source: z_n_re with a fixed series coil and a capacitor for z_n_im
vsa      sa         0          dc 0 ac 1
rsa      sa         xa         {z_n_re}
lfixa    xa         ya         {l_fix}
cfixa    ya         na         {c_fix}
rdca     na         0          1g
rloada   outa       0          50
cwina    ina        vssa       30f
cwdrna   drna       vssa       30f
cwouta   outa       vssa       30f
cwlda    lda        vssa       10f

* ----------------------------------------------------------------------------
* Copy b: drain impedance
* ----------------------------------------------------------------------------
vsupb    vdd_pin_b  0          {vdd}
xbvddb   vdd_pin_b  vddb       palna_supply_bond
xbvssb1  vssb                  palna_ground_bond
xbvssb2  vssb                  palna_ground_bond
irefb    0          vbb        100u
xdiodb   vbb        vbb        vssb   vssb   sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xlnab    inb gb gateb srcb midb drnb ldb outb vbb vddb vddb vssb  palna_lna
rgateb   gb         gateb      {rg_lna}
xlsb     srcb       vssb       palna_coil  l={l_s}
xlldb    ldb        drnb       palna_coil  l={l_ld}
xlgb     nb         inb        palna_coil  l={l_g}
rsb      nb         xb         {z_n_re}
lfixb    xb         yb         {l_fix}
cfixb    yb         0          {c_fix}
rdcb     nb         0          1g
rloadb   outb       0          50
cwinb    inb        vssb       30f
cwdrnb   drnb       vssb       30f
cwoutb   outb       vssb       30f
cwldb    ldb        vssb       10f
idrnb    vssb       drnb       dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Transducer gain at the carrier
* ----------------------------------------------------------------------------
save v(outa)
ac lin 1 2.44e9 2.44e9
let r_source = @rsa[resistance]
let gain_db = 10*log10(4*r_source*mag(v(outa))^2/50)
echo "gain_db = $&gain_db"
destroy all

* ----------------------------------------------------------------------------
* Tank resonance
* ----------------------------------------------------------------------------
* tank_ghz starts at zero, so a failed measure reads as an error.
save v(drnb) v(vssb)
ac lin 401 1.5e9 3.5e9
let zdrn_im = imag(v(drnb) - v(vssb))
let tank_hz = 0
meas ac tank_hz when zdrn_im=0 fall=1
if tank_hz = 0
  echo "Error: drain impedance has no zero-phase crossing"
end
let tank_ghz = tank_hz/1e9
echo "tank_ghz = $&tank_ghz"
.endc
.end
