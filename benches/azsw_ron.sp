UMBIC auto-zero switch S_azx on-resistance at mid-rail

vavdd avdd 0 {vdd}
vcm cm 0 {vdd/2}
vhigh high 0 {vdd}

* S_azx closed and S_azn open, every terminal but x held at VCM
xdut cm x cm cm 0 high high 0 avdd 0 azsw

* 1 uA through the switch from x to vint
itest 0 x dc 1u

.option method=gear reltol=1e-4

.control
op
let drop = v(x) - v(cm)
if drop <= 0
  echo "error: no drop across S_azx"
  quit 1
end
let ron = drop/1u/1000
echo "ron_kohm = $&ron"
quit 0
.endc

.end
