* ==============================================================================
* coil.sp  pi model of the centre-tapped tank coil
* ==============================================================================

* Q = 10 at 4.1 GHz on 1.2 nH differential: omega L = 30.9 ohm, series R 3.09 ohm
* in all, so Rp = Q omega L = 309 ohm. The two halves carry no mutual coupling.

.subckt coil p n ct
l_p   p     mid_p  0.6n
r_p   mid_p ct     1.545
l_n   n     mid_n  0.6n
r_n   mid_n ct     1.545

* substrate capacitance
c_p   p     0      25f
c_n   n     0      25f
.ends coil
