* ----------------------------------------------------------------------------
* coil.spice : lumped coil, Q of 10 at 2.44 GHz
* ----------------------------------------------------------------------------
* The series resistance is fixed at its 2.44 GHz value and is kept at DC too,
* so bias paths through a coil see the same loss as the carrier. coil_q is
* changed only by the model's coil-Q sweep.

.param coil_q = 10

.subckt palna_coil a b l=1n
L1     a  mid  {l}
R1     mid b   {2*3.14159265*2.44e9*l/coil_q}
.ends palna_coil
