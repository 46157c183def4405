pa_dc : PA stack output characteristic at full gate drive
* ----------------------------------------------------------------------------
* pa_dc.sp : PA stack drain sweep, knee and peak current
* ----------------------------------------------------------------------------
* The gate is held at the peak it reaches near 10 dBm out at ss_cold.
.param vdrive=1.20
.csparam supply={vdd}

Vgate   gate   0      {vdrive}
Vbias   vb     0      {vdrive}
XPA     0      g      gate   drn  vb  vcas  vddpa  0  0  palna_pa
RG      g      gate   {rg_pa}
Vcas    vcas   0      {vdd}
Vddpa   vddpa  0      {vdd}
Vdrn    drn    0      {vdd}

.control
save i(Vdrn)
dc Vdrn 0 $&supply 5m

* knee at 90 % of the current at the supply
let id = -i(Vdrn)
let idmax = id[length(id) - 1]
let idmax_ma = idmax*1e3
let knee_v = -1
meas dc knee_v when id=0.9*idmax cross=1
if knee_v < 0
  echo "error: knee not found"
end
echo "knee_v = $&knee_v"
echo "idmax_ma = $&idmax_ma"
.endc
.end
