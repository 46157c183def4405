pa_p1db : PA drive sweep in one transient, compression at the drain
* ----------------------------------------------------------------------------
* pa_p1db.sp : PA output power against drive
* ----------------------------------------------------------------------------
.param rl=55 lpi=11.4n ld=6.2n rg=3.6
.param fc=2.44e9 pstart=-25 plateau={10/fc}
.csparam rl={rl}
.csparam fc={fc}
.csparam pstart={pstart}
.csparam plateau={plateau}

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
Ibias   0      vb     100u
XD      vb     vb     0      0     sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPI    rfin   in     palna_coil l={lpi}
XPA     in     g      gate   drn   vb  vcas  0  palna_pa
* 3.6 ohm: 50 poly fingers of 4 um, both ends contacted
RG      g      gate   {rg}
Vcas    vcas   0      {vdd}
Vddpa   vddpa  0      {vdd}
XLD     vddpa  drn    palna_coil l={ld}
* 100 pF rather than an ideal block, so the shift of the drain's DC level
* under drive settles within one plateau.
Cblk    drn    out    100p
RL      out    0      {rl}

.control
save out
let steps = 34
let stop = steps*plateau
tran 4p $&stop

* fundamental over the last five cycles of each plateau
let pout = vector(steps)
let pin = vector(steps)
let k = 0
while k < steps
  let ic = 0
  let is = 0
  let t2 = (k + 1)*plateau
  let t1 = t2 - 5/fc
  let vc = v(out)*cos(2*pi*fc*time)
  let vs = v(out)*sin(2*pi*fc*time)
  meas tran ic integ vc from=$&t1 to=$&t2
  meas tran is integ vs from=$&t1 to=$&t2
  let amp = 2*fc/5*sqrt(ic^2 + is^2)
  let pout[k] = 10*log10(amp^2/(2*rl)) + 30
  let pin[k] = pstart + k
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
echo "p1db_dbm = $&p1db_dbm"
echo "pout_sat_dbm = $&pout_sat_dbm"
.endc
.end
