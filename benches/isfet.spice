* ISFET read-out output as the converter sees it: the drive behind 10 kOhm and 10 pF

.subckt isfet out drive
rsource drive out 10k
cload out 0 10p
.ends isfet
