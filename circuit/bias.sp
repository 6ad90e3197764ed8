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
xmp1 vcasp vcasp vdda vdda sg13_lv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ long, so vcasp leaves xmop its vdsat at ff_hot
xmn3 vcasp ibias vss vss sg13_lv_nmos w=1u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* cmfb reference, a quarter-scale half of the ota at rest with its input at vcmi
* the cm sink closes the replica's output onto its own gate, so vbcm is the gate voltage that
* balances the output branch and follows the ota's currents over the corners
xrfol rnc vcmi rna rna sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ quarter of xmfa
xrsnk rnc ibias vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ quarter of xmsa
xrfb rna rnc vdda vdda sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ quarter of xmba
xrin rd vcmi rna rna sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.7u pd=4.7u $ quarter of xm1
xrd rd rd vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ quarter of xmd1
xrt rt rd vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.7u pd=1.7u $ quarter of xmt1
xru rt rt vdda vdda sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ quarter of xmu1
xrop rp rt vdda vdda sg13_lv_pmos w=2.5u l=0.3u as=0.85p ad=0.85p ps=5.7u pd=5.7u $ quarter of xmop
xrcp vbcm vcasp rp vdda sg13_lv_pmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ quarter of xmcp
xrcn vbcm vcasn rn vss sg13_lv_nmos w=2.5u l=0.3u as=0.85p ad=0.85p ps=5.7u pd=5.7u $ quarter of xmnp, keeps rn near the ota's np
xrs rn rd vss vss sg13_lv_nmos w=0.94u l=0.3u as=0.32p ad=0.32p ps=2.6u pd=2.6u $ quarter of xmsp
xrcm rn vbcm vss vss sg13_lv_nmos w=1.45u l=0.5u as=0.49p ad=0.49p ps=3.6u pd=3.6u $ a quarter of xmcmp widened 16 %, which sets vbcm about 15 mV under the static balance to meet the shift that the clocked column adds, so the common mode in the clocked column is centred on vcm over the corners
.ends
