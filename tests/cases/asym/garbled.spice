* a capacitor value that is not a number
Cw0 inp avss 10x
Cw1 inn avss 4f
