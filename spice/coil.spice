* ==============================================================================
* coil.spice  Off-block tank coil, pi model
* ==============================================================================
* The PDK has no inductor model, so this coil is built from ideal L, R and C.
* It stays outside the drawn core and is never laid out.

.subckt coil tank_p tank_n vss

* ------------------------------------------------------------------------------
* Series branch
* ------------------------------------------------------------------------------
* Series R gives Q = 10 at 8 GHz and 27 C (2*pi*8e9*1n/10). Its tc1 is the
* temperature coefficient of the coil metal.
l_coil   tank_p   mid      1.0n
r_coil   mid      tank_n   coil_metal r=5.0265

* ------------------------------------------------------------------------------
* Shunt capacitance to substrate
* ------------------------------------------------------------------------------
c_end_p  tank_p   vss      15f
c_end_n  tank_n   vss      15f

.model coil_metal r(tc1=3.5e-3 tnom=27)

.ends coil
