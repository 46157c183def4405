pa_off : PA off, drain admittance seen from the antenna network
* ----------------------------------------------------------------------------
* pa_off.sp : PA off, drain capacitance and loss
* ----------------------------------------------------------------------------
* ----------------------------------------------------------------------------
* PA with both bias lines collapsed
* ----------------------------------------------------------------------------
Rsrc    0      rfin   50
XLPI    rfin   in     palna_coil l={l_pi}
XPA     in     g      gate drn vb vcas vddpa 0 0 palna_pa
RG      g      gate   {rg_pa}
Vb      vb     0      0
Vcas    vcas   0      0
Vddpa   vddpa  0      {vdd}
Vdrn    drn    0      dc {vdd} ac 1

.control
save i(Vdrn)
ac lin 1 2.44e9 2.44e9
let yoff = -i(Vdrn)
let zoff = 1/yoff
let coff_ff = imag(yoff)/(2*pi*2.44e9)*1e15
let goff_us = real(yoff)*1e6
let zoff_re = real(zoff)
let zoff_im = imag(zoff)
echo "coff_ff = $&coff_ff"
echo "goff_us = $&goff_us"
echo "zoff_re = $&zoff_re"
echo "zoff_im = $&zoff_im"

* over the model's band
set wr_singlescale
set wr_vecnames
ac lin 31 2.30e9 2.60e9
let yoff = -i(Vdrn)
wrdata pa_yoff.data yoff
.endc
.end
