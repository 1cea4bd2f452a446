# Seeds of the mismatch bench. Each device's threshold offset is drawn from numpy's
# default_rng seeded with the seed below and a key made from the device's path.

[seeds]
seed01 = 1
seed02 = 2
seed03 = 3
seed04 = 4
seed05 = 5
seed06 = 6
seed07 = 7
seed08 = 8
seed09 = 9
seed10 = 10
seed11 = 11
seed12 = 12
seed13 = 13
seed14 = 14
seed15 = 15
seed16 = 16
seed17 = 17
seed18 = 18
seed19 = 19
seed20 = 20
