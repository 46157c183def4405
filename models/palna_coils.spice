* ----------------------------------------------------------------------------
* palna_coils.spice : coils and gate resistance set by the amplifiers
* ----------------------------------------------------------------------------
* Gate resistance: poly R_sh wf / (12 L nf), both ends contacted, plus 150 ohm
* a poly contact, one at each end of each finger. The LNA's 24 drawn fingers
* of 4 / 0.15 um give (150 / 2 + 48.2 * 4 / (12 * 0.15)) / 24 = 7.6 ohm.

.param l_pi   = 7.7n
.param l_s    = 1.9n
.param l_ld   = 15.4n
.param rg_lna = 7.6
.param rg_pa  = 1.8
