pa : PA output 1 dB compression point at the drain into the network's load
* ----------------------------------------------------------------------------
* pa.sp : PA compression and efficiency into the network's drain load
* ----------------------------------------------------------------------------
* The load is the impedance that the network presents at P in transmit,
* z_p_re + j z_p_im at the carrier, taken from the network parameters.
.param fc=2.44e9 steps=16 plateau={10/fc}
.param w_c={2*3.14159265*fc}
* a series capacitor of at least 10 ohm blocks DC, the inductor makes up the rest
.param x_blk={10 + max(0, -z_p_im)}
.param c_blk={1/(w_c*x_blk)}
.param l_blk={(z_p_im + x_blk)/w_c}
.csparam rl={z_p_re}
.csparam fc={fc}
.csparam steps={steps}
.csparam plateau={plateau}
.csparam pcheck=10
.csparam supply={vdd}

* ----------------------------------------------------------------------------
* Stepped drive
* ----------------------------------------------------------------------------
* The available power steps every ten carrier cycles, each step on a zero
* crossing of the carrier: -22 dBm for the small-signal reference, -14 and
* -10 dBm, then 1 dB steps from -8 to +4 dBm through the compression point.
.func level(k) {k < 1 ? -22 : (k < 2 ? -14 : (k < 3 ? -10 : k - 11))}
Bsrc    src    0      v = sqrt(400*pow(10, (level(floor(time/plateau)) - 30)/10)) * sin(2*pi*fc*time)
Rsrc    src    rfin   50

* ----------------------------------------------------------------------------
* PA with bias, L_PI, gate resistance and L_D
* ----------------------------------------------------------------------------
* PA reference: two 4 um fingers at 100 uA on the chip's VSS, as in palna_bias
Ibias   0      vb     100u
XD      vb     vb     vss    vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
XLPI    rfin   in     palna_coil l={l_pi}
XPA     in     g      gate   drn   vb  vcas  vddpa  vss  vsspa  palna_pa
RG      g      gate   {rg_pa}
Vcas    vcas   0      {vdd}
XLD     vddpa  drn    palna_coil l={l_d}

* The VDDPA rail stays ideal, because its bond is damped by the decoupling
* in palna_bias, which this bench leaves out.
Vddpa   vddpa  0      {vdd}

* ----------------------------------------------------------------------------
* Ground down-bonds to the paddle
* ----------------------------------------------------------------------------
XBVSS1  vss    palna_ground_bond
XBVSS2  vss    palna_ground_bond
XBPA1   vsspa  palna_ground_bond
XBPA2   vsspa  palna_ground_bond

* network load at P
Cblk    drn    mid    {c_blk}
Lblk    mid    out    {l_blk}
RL      out    0      {z_p_re}

.control
set num_threads=1
save out rfin src i(Vddpa)
let stop = steps*plateau
tran 5p $&stop

* fundamental output power of each plateau over its last five cycles
let pout = vector(steps)
let idd = vector(steps)
let pdrive = vector(steps)
let pinst = v(rfin)*(v(src) - v(rfin))/50
let k = 0
while k < steps
  let ic = 0
  let is = 0
  let iavg = 0
  let pavg = 0
  let t2 = (k + 1)*plateau
  let t1 = t2 - 5/fc
  let vc = v(out)*cos(2*pi*fc*time)
  let vs = v(out)*sin(2*pi*fc*time)
  meas tran ic integ vc from=$&t1 to=$&t2
  meas tran is integ vs from=$&t1 to=$&t2
  meas tran iavg avg i(Vddpa) from=$&t1 to=$&t2
  meas tran pavg avg pinst from=$&t1 to=$&t2
  if iavg = 0
    echo "error: plateau $&k not measured"
  end
  let amp = 2*fc/5*sqrt(ic^2 + is^2)
  let pout[k] = 10*log10(amp^2/(2*rl)) + 30
  let idd[k] = -iavg
  let pdrive[k] = pavg
  let k = k + 1
end
let pin = vector(steps) - 11
let pin[0] = -22
let pin[1] = -14
let pin[2] = -10
let gain = pout - pin

* every plateau, for the model's amplifier fit
let k = 0
while k < steps
  let pin_k = pin[k]
  let pout_k = pout[k]
  let idd_k = 1e3*idd[k]
  let pdrive_k = 1e3*pdrive[k]
  echo "pin_dbm_$&k = $&pin_k"
  echo "pout_dbm_$&k = $&pout_k"
  echo "idd_ma_$&k = $&idd_k"
  echo "pdrive_mw_$&k = $&pdrive_k"
  let k = k + 1
end

* 1 dB compression against the lowest plateau
let small = gain[0]
let p1db_dbm = 0
let k = 1
while k < steps
  if gain[k] < small - 1
    let j = k - 1
    let frac = (gain[j] - small + 1)/(gain[j] - gain[k])
    let p1db_dbm = pout[j] + frac*(pout[k] - pout[j])
    break
  end
  let k = k + 1
end
if p1db_dbm = 0
  echo "error: no 1 dB compression within the sweep"
end
let gain_db = small
let pout_sat_dbm = maximum(pout)

* supply current and PAE at pcheck, or at P1dB if that is lower; the
* reference current is counted at the supply voltage
let ptarget = pcheck
if p1db_dbm < pcheck
  let ptarget = p1db_dbm
end
let idd_avg_ma = 0
let k = 1
while k < steps
  if pout[k] >= ptarget
    let j = k - 1
    let frac = (ptarget - pout[j])/(pout[k] - pout[j])
    let iddt = idd[j] + frac*(idd[k] - idd[j])
    let pdrivet = pdrive[j] + frac*(pdrive[k] - pdrive[j])
    let idd_avg_ma = iddt*1e3
    break
  end
  let k = k + 1
end
if idd_avg_ma = 0
  echo "error: output never reaches the check power"
end
let pae_pct = 100*(1e-3*10^(ptarget/10) - pdrivet)/(supply*(iddt + 100e-6))

echo "gain_db = $&gain_db"
echo "pout_sat_dbm = $&pout_sat_dbm"
echo "idd_avg_ma = $&idd_avg_ma"
echo "pae_pct = $&pae_pct"
echo "p1db_dbm = $&p1db_dbm"
.endc
.end
