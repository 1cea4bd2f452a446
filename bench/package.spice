.subckt package quiet die vss
* The ground return is ideal, so vss only names the reference.
Lpackage quiet mid 0.5n
Rpackage mid die 50m
.ends package
