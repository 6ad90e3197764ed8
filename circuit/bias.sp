.subckt bias ibias vcmi vcasn vcasp vbcm vdda vss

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

* cmfb reference, a quarter-scale half of the ota at rest with its input at vcmi
* the cm sink closes the replica's output onto its own gate, so vbcm is the gate voltage that
* balances the output branch and follows the ota's currents over the corners
xrfol rnc vcmi rna rna sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ quarter of xmfa
xrsnk rnc ibias vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ quarter of xmsa
xrfb rna rnc vdda vdda sg13_lv_pmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ quarter of xmba in w/l, since 0.15u is the narrowest device
xrin rd vcmi rna rna sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ quarter of xm1
xrd rd rd vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ quarter of xmd1
xrt rt rd vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ quarter of xmt1
xru rt rt vdda vdda sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ quarter of xmu1
xrop rp rt vdda vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ quarter of xmop
xrcp vbcm vcasp rp vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.7u pd=8.7u $ quarter of xmcp
xrcn vbcm vcasn rn vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ quarter of xmnp, keeps rn near the ota's np
xrs rn rd vss vss sg13_lv_nmos w=0.75u l=0.3u as=0.26p ad=0.26p ps=2.2u pd=2.2u $ quarter of xmsp
xrcm rn vbcm vss vss sg13_lv_nmos w=0.9u l=0.5u as=0.31p ad=0.31p ps=2.5u pd=2.5u $ quarter of xmcmp less 10 %, which centres vbcm on the ota's need within 6 mV at tt, ss_cold and ff_hot
.ends
