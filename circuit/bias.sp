.subckt bias ibias vcasn vcasp vbcm vdda vss

* reference diode, same unit as the fvf sinks it feeds
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* pmos mirror for the other branches
xmn2 ipn ibias vss vss sg13_lv_nmos w=1u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xip2 ipn ipn vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* nmos cascode bias, weak diode for about 0.2 V under the cascodes
xip1 vcasn ipn vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmn1 vcasn vcasn vss vss sg13_lv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* pmos cascode bias
xmp1 vcasp vcasp vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmn3 vcasp ibias vss vss sg13_lv_nmos w=1u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* cmfb reference, replica of one cm sink unit
xip3 vbcm ipn vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmn4 vbcm vbcm vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends
