.subckt cmfb outp outm vcm vbcm vcmfb rs rsb vdda vss

* sense capacitors, about 60 fF each
xcsp outp vcmfb cap_cmim w=6.3u l=6.3u
xcsm outm vcmfb cap_cmim w=6.3u l=6.3u

* refresh capacitors
xcrp rtp rbp cap_cmim w=6.3u l=6.3u $ equal to the sense capacitors, so each refresh halves the cm error
xcrm rtm rbm cap_cmim w=6.3u l=6.3u

* reset phases: refresh capacitors across outputs and vcmfb
xn1 outp rs rtp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xp1 outp rsb rtp vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xn2 outm rs rtm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xp2 outm rsb rtm vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xn3 vcmfb rs rbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xn4 vcmfb rs rbm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* hold phases: refresh capacitors charged to vcm - vbcm
xn5 vcm rsb rtp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xp5 vcm rs rtp vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xn6 vcm rsb rtm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xp6 vcm rs rtm vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xn7 vbcm rsb rbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xn8 vbcm rsb rbm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
.ends
