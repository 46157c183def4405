pa_p1db : PA drive sweep in one transient, compression and efficiency at the drain
* ----------------------------------------------------------------------------
* pa_p1db.sp : PA output power, supply current and PAE against drive
* ----------------------------------------------------------------------------
.param rl=63 lpi=8.4n ld=3.75n rg=1.8
.param fc=2.44e9 pstart=-25 plateau={10/fc} pcheck=10
.csparam rl={rl}
.csparam fc={fc}
.csparam pstart={pstart}
.csparam plateau={plateau}
.csparam pcheck={pcheck}
.csparam supply={vdd}

* ----------------------------------------------------------------------------
* Stepped drive
* ----------------------------------------------------------------------------
* The available power rises by 1 dB every ten carrier cycles, and each step
* falls on a zero crossing of the carrier.
Bsrc    src    0      v = sqrt(400*pow(10, (pstart + floor(time/plateau) - 30)/10)) * sin(2*pi*fc*time)
Rsrc    src    rfin   50

* ----------------------------------------------------------------------------
* PA with bias, L_PI and L_D
* ----------------------------------------------------------------------------
* PA reference of two 4 um fingers at 100 uA
Ibias   0      vb     100u
XD      vb     vb     0      0     sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XLPI    rfin   in     palna_coil l={lpi}
XPA     in     g      gate   drn   vb  vcas  0  palna_pa
* 1.8 ohm: 100 poly fingers of 4 um, both ends contacted
RG      g      gate   {rg}
Vcas    vcas   0      {vdd}
Vddpa   vddpa  0      {vdd}
XLD     vddpa  drn    palna_coil l={ld}
* 100 pF rather than an ideal block, so the shift of the drain's DC level
* under drive settles within one plateau.
Cblk    drn    out    100p
RL      out    0      {rl}

.control
save out rfin src i(Vddpa)
let steps = 36
let stop = steps*plateau
tran 4p $&stop

* per-plateau figures over the last five cycles
let pout = vector(steps)
let pin = vector(steps)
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
    echo "error: supply current not measured"
  end
  let amp = 2*fc/5*sqrt(ic^2 + is^2)
  let pout[k] = 10*log10(amp^2/(2*rl)) + 30
  let pin[k] = pstart + k
  let idd[k] = -iavg
  let pdrive[k] = pavg
  let k = k + 1
end
let gain = pout - pin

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
let pout_sat_dbm = maximum(pout)

* supply current and PAE at pcheck, or at P1dB if that is lower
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

* The reference current is counted at the supply voltage.
let pae_pct = 100*(1e-3*10^(ptarget/10) - pdrivet)/(supply*(iddt + 100e-6))
echo "p1db_dbm = $&p1db_dbm"
echo "pout_sat_dbm = $&pout_sat_dbm"
echo "idd_avg_ma = $&idd_avg_ma"
echo "pae_pct = $&pae_pct"
.endc
.end
