* ----------------------------------------------------------------------------
* package.spice : bond wires of the supply and ground pins
* ----------------------------------------------------------------------------
* One instance a bond. The exposed paddle under the die is the board ground
* (node 0), so a ground down-bond runs from the die pin to node 0. VSS and
* VSSPA each have two such bonds, VDD and VDDPA one wire bond each.

.subckt palna_supply_bond BOARD DIE l=0.5n r=0.1
L1     BOARD  mid    {l}
R1     mid    DIE    {r}
.ends palna_supply_bond

.subckt palna_ground_bond DIE l=0.25n r=0.05
L1     0      mid    {l}
R1     mid    DIE    {r}
.ends palna_ground_bond
