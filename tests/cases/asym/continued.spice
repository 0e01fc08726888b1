* a capacitor continued on a second line
Cw0 inp avss
+ 10f
Cw1 inn avss 4f
