* ----------------------------------------------------------------------------
* palna_coils.spice : coils and gate resistance set by the amplifiers
* ----------------------------------------------------------------------------
* Gate resistance: poly R_sh wf / (12 L nf), both ends contacted, plus 150 ohm
* a poly contact, one at each end of each finger. The LNA's 24 drawn fingers
* of 4 / 0.15 um give (150 / 2 + 48.2 * 4 / (12 * 0.15)) / 24 = 7.6 ohm. The
* drawn PA has 100 fingers fed at both ends through poly bars, one 152 ohm
* contact a finger (1.5 ohm), 1.1 ohm of fingers, 0.9 ohm of its metal1 gate
* loop and 0.3 ohm of poly bars and metal1 contacts.

.param l_pi   = 7.0n
.param l_s    = 1.9n
.param l_ld   = 15.4n
.param rg_lna = 7.6
.param rg_pa  = 3.8
