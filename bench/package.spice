.subckt package quiet die vss
* The ground return is ideal, so vss only names the reference.
* The resistor sits at quiet, so every package node has a conductance of its own: with the
* inductor first, quiet was reached only by the supply source and the inductor, neither of which
* loads the matrix diagonal at DC, and gmin stepping and KLU's pivots found nothing to hold there.
* The two parts are in series, so the order changes nothing between quiet and die.
Rpackage quiet mid 50m
Lpackage mid die 0.5n
.ends package
