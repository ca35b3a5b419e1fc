* a capacitor whose value is not a number
Cw0 abl7 vss 1.0e-14x
