lna_on : palna_lna in receive, S-parameters, noise and supply current
* ----------------------------------------------------------------------------
* lna_on.sp : palna_lna receive bench, S-parameters and noise
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Intended source
* ----------------------------------------------------------------------------
* L_S, L_LD and the gate resistance rg_lna come from the amplifiers' coil
* file. x_n is the reactance the network adds to R_N at N and must be
* negative here, because it is built as a capacitor.
.param l_g     = 14.5n
.param r_n     = 150
.param x_n     = -40
.param fc      = 2.44e9
.param twopi   = 6.283185307

* ----------------------------------------------------------------------------
* Two-port copy
* ----------------------------------------------------------------------------
vdda    vdda   0      {vdd}
vcasa   vcasa  0      {vdd}
irefa   0      vba    100u
xdioda  vba    vba    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xlnaa   ina ga gatea srca mida drna lda outa vba vcasa vdda 0  palna_lna
rgatea  ga     gatea  {rg_lna}
xlsa    srca   0      palna_coil  l={l_s}
xllda   lda    drna   palna_coil  l={l_ld}
vport1  ina    0      dc 0 ac 1 portnum 1 z0 50
vport2  outa   0      dc 0 ac 0 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Two-port copy with the top level's route loads
* ----------------------------------------------------------------------------
* The model's band sweep is taken here, because in the front end the 40 fF
* of route on DRN and LD pulls the output tank about 6 % low. IN and OUT
* get their route loads in the model itself.
vddd    vddd   0      {vdd}
vcasd   vcasd  0      {vdd}
irefd   0      vbd    100u
xdiodd  vbd    vbd    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xlnad   ind gd gated srcd midd drnd ldd outd vbd vcasd vddd 0  palna_lna
rgated  gd     gated  {rg_lna}
xlsd    srcd   0      palna_coil  l={l_s}
xlldd   ldd    drnd   palna_coil  l={l_ld}
cwdrnd  drnd   0      30f
cwldd   ldd    0      10f
vport3  ind    0      dc 0 ac 0 portnum 3 z0 50
vport4  outd   0      dc 0 ac 0 portnum 4 z0 50

* ----------------------------------------------------------------------------
* Noise copy with a swept source
* ----------------------------------------------------------------------------
vddb    vddb   0      {vdd}
vcasb   vcasb  0      {vdd}
irefb   0      vbb    100u
xdiodb  vbb    vbb    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xlnab   inb gb gateb srcb midb drnb ldb outb vbb vcasb vddb 0  palna_lna
rgateb  gb     gateb  {rg_lna}
xlsb    srcb   0      palna_coil  l={l_s}
xlldb   ldb    drnb   palna_coil  l={l_ld}
vsb     nsb    0      dc 0 ac 1
rsb     nsb    xsb    50     noisy=0
lsb     xsb    inb    10n
rloadb  outb   0      50

* ----------------------------------------------------------------------------
* Copy driven from R_N through L_G
* ----------------------------------------------------------------------------
vddc    vddc   0      {vdd}
vcasc   vcasc  0      {vdd}
irefc   0      vbc    100u
xdiodc  vbc    vbc    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xlnac   inc gc gatec srcc midc drnc ldc outc vbc vcasc vddc 0  palna_lna
rgatec  gc     gatec  {rg_lna}
xlsc    srcc   0      palna_coil  l={l_s}
xlldc   ldc    drnc   palna_coil  l={l_ld}
vsc     nsc    0      dc 0 ac 1
rsc     nsc    xsc    {r_n}  noisy=0
cxn     xsc    nc     {-1/(twopi*fc*x_n)}
xlgc    nc     inc    palna_coil  l={l_g}
* silent DC path for the node between cxn and C_B
rleakc  inc    0      1g     noisy=0
rloadc  outc   0      50

.control
set noaskquit

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
* idd starts positive, which a supply current never is, so a failed measure
* shows up as an error instead of a stale value.
save i(vdda)
tran 0.1n 20n
let idd = 1
meas tran idd avg i(vdda) from=15n to=20n
if idd > 0
  echo "Error: supply current measure failed"
end
let idd_ma = -1e3*idd
echo "idd_ma = $&idd_ma"
destroy all

* ----------------------------------------------------------------------------
* S-parameters at the band edges and the carrier
* ----------------------------------------------------------------------------
save all
let index = 1
foreach freq 2.40e9 2.44e9 2.4835e9
  sp lin 1 $freq $freq
  let s11_re = real(s_1_1)
  let s11_im = imag(s_1_1)
  let s21_re = real(s_2_1)
  let s21_im = imag(s_2_1)
  let s12_re = real(s_1_2)
  let s12_im = imag(s_1_2)
  let s22_re = real(s_2_2)
  let s22_im = imag(s_2_2)
  let k = const.index
  echo "s11_re_$&k = $&s11_re"
  echo "s11_im_$&k = $&s11_im"
  echo "s21_re_$&k = $&s21_re"
  echo "s21_im_$&k = $&s21_im"
  echo "s12_re_$&k = $&s12_re"
  echo "s12_im_$&k = $&s12_im"
  echo "s22_re_$&k = $&s22_re"
  echo "s22_im_$&k = $&s22_im"
  let const.index = const.index + 1
  destroy all
end

* ----------------------------------------------------------------------------
* Noise factor over source impedances at IN
* ----------------------------------------------------------------------------
* The points surround the optimum (about 60 + j160 ohm at tt) so that a fit
* of Fmin, Rn and Yopt is well conditioned.
setplot const
let boltzmann = 1.380649e-23
compose zs_re values 30   60   60   120  200  60
compose zs_im values 160  110  210  160  200  160
let point = 0
while point < length(zs_re)
  let rval = zs_re[point]
  let xval = zs_im[point]
  let lval = xval/(2*pi*2.44e9)
  alter rsb = rval
  alter lsb = lval
  noise v(outb) vsb lin 1 2.44e9 2.44e9
  setplot noise1
  let factor = 1 + inoise_spectrum^2/(4*boltzmann*290*rval)
  let number = point + 1
  echo "zs_re_$&number = $&rval"
  echo "zs_im_$&number = $&xval"
  echo "f_$&number = $&factor"
  destroy all
  let point = point + 1
end

* Noise factor at the ends of the model's band, at the same source points
* (the source reactance follows the frequency through lsb)
setplot const
let band = 1
foreach freq 2.30e9 2.60e9
  let point = 0
  while point < length(zs_re)
    let rval = zs_re[point]
    let xval = zs_im[point]
    let lval = xval/(2*pi*$freq)
    alter rsb = rval
    alter lsb = lval
    noise v(outb) vsb lin 1 $freq $freq
    setplot noise1
    let factor = 1 + inoise_spectrum^2/(4*boltzmann*290*rval)
    let number = point + 1
    let tag = 10*band + number
    echo "f_band_$&tag = $&factor"
    destroy all
    let point = point + 1
  end
  let band = band + 1
end

* ----------------------------------------------------------------------------
* S-parameters over the model's band
* ----------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
sp lin 31 2.30e9 2.60e9
wrdata lna_s.data s_3_3 s_4_3 s_3_4 s_4_4
destroy all

* ----------------------------------------------------------------------------
* Noise figure and gain from R_N
* ----------------------------------------------------------------------------
let r_n = @rsc[resistance]
noise v(outc) vsc lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*boltzmann*290*r_n))
echo "nf_db = $&nf_db"
destroy all

ac lin 1 2.44e9 2.44e9
let gt_db = 10*log10(4*r_n*mag(v(outc))^2/50)
echo "gt_db = $&gt_db"
destroy ac1

* ----------------------------------------------------------------------------
* Reflection at N from the intended source
* ----------------------------------------------------------------------------
* The source is R_N in series with cxn, so its reactance is x_n only at the
* carrier and follows the capacitor at the band edges.
setplot const
let s11n_max_db = -1000
let index = 1
foreach freq 2.40e9 2.44e9 2.4835e9
  ac lin 1 $freq $freq
  let r_s = @rsc[resistance]
  let x_s = -1/(2*pi*$freq*@cxn[capacitance])
  let z_n = v(nc)/(-i(vsc))
  let z_re = real(z_n)
  let z_im = imag(z_n)
  let gamma_sq = ((z_re - r_s)^2 + (z_im + x_s)^2)/((z_re + r_s)^2 + (z_im + x_s)^2)
  let s11n = 10*log10(gamma_sq)
  if const.index = 2
    let s11n_db = s11n
    echo "s11n_db = $&s11n_db"
  end
  if s11n > const.s11n_max_db
    let const.s11n_max_db = s11n
  end
  let const.index = const.index + 1
  destroy ac1
end
setplot const
echo "s11n_max_db = $&s11n_max_db"
.endc
.end
