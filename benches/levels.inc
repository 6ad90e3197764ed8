* bench levels behind their source resistance
vcm0 vcm0 0 0.6
rcm vcm0 vcm 50
vcmi0 vcmi0 0 {vcmi}
rcmi vcmi0 vcmi 50
vrp0 vrp0 0 0.8
rrp vrp0 vrefp 50
vrm0 vrm0 0 0.4
rrm vrm0 vrefm 50
