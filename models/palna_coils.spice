* ----------------------------------------------------------------------------
* palna_coils.spice : coils and gate resistance set by the amplifiers
* ----------------------------------------------------------------------------
* Gate resistance: poly R_sh wf / (12 L nf), both ends contacted; the PA adds
* 150 ohm a poly contact, one at each end of each finger.

.param l_pi   = 7.7n
.param l_s    = 1.9n
.param l_ld   = 16n
.param rg_lna = 4.5
.param rg_pa  = 1.8
