.subckt ota xp xm outp outm vcmfb nb vcasn vcasp vdda vss

* fvf a, replica of xm, sources m1
xmfa nca xm na na sg13_lv_pmos w=4u l=0.25u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u $ a finger in each half of the common centroid
xmsa nca nb vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmba na nca vdda vdda sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.1u pd=3.1u $ splits the fvf window between xmba at ss_cold and xmfa at ff_hot

* fvf b, replica of xp, sources m2
xmfb ncb xp nbb nbb sg13_lv_pmos w=4u l=0.25u ng=2 as=0.68p ad=0.68p ps=5.4u pd=5.4u $ as xmfa
xmsb ncb nb vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmbb nbb ncb vdda vdda sg13_lv_pmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.1u pd=3.1u $ as xmba

* class-ab input pair, twice the follower
xm1 d1 xp na na sg13_lv_pmos w=8u l=0.25u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xm2 d2 xm nbb nbb sg13_lv_pmos w=8u l=0.25u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xmd1 d1 d1 vss vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmd2 d2 d2 vss vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* turnaround to the pmos sources
xmt1 t1 d1 vss vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmt2 t2 d2 vss vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmu1 t1 t1 vdda vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmu2 t2 t2 vdda vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* output p: source follows m1, sink follows m2
xmop pp t1 vdda vdda sg13_lv_pmos w=10u l=0.3u ng=2 as=2.1p ad=2.1p ps=15u pd=15u $ 2.5 times xmu1, for the gm that settles PHB and PHC at ss_cold
xmcp outp vcasp pp vdda sg13_lv_pmos w=20u l=0.3u ng=4 as=3.4p ad=3.4p ps=27u pd=27u $ twice xmop
xmnp outp vcasn np vss sg13_lv_nmos w=10u l=0.3u ng=4 as=1.7p ad=1.7p ps=15u pd=15u $ same current density as before
xmsp np d2 vss vss sg13_lv_nmos w=3.75u l=0.3u ng=2 as=0.85p ad=0.85p ps=7.5u pd=7.5u $ 1.875 times xmd2, scaled with xmop
xmcmp np vcmfb vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=0.85p ad=0.85p ps=5.9u pd=5.9u $ carries the difference of the two, scaled with them

* output m: source follows m2, sink follows m1
xmom pm t2 vdda vdda sg13_lv_pmos w=10u l=0.3u ng=2 as=2.1p ad=2.1p ps=15u pd=15u $ as xmop
xmcm outm vcasp pm vdda sg13_lv_pmos w=20u l=0.3u ng=4 as=3.4p ad=3.4p ps=27u pd=27u $ as xmcp
xmnm outm vcasn nm vss sg13_lv_nmos w=10u l=0.3u ng=4 as=1.7p ad=1.7p ps=15u pd=15u $ as xmnp
xmsm nm d1 vss vss sg13_lv_nmos w=3.75u l=0.3u ng=2 as=0.85p ad=0.85p ps=7.5u pd=7.5u $ as xmsp
xmcmm nm vcmfb vss vss sg13_lv_nmos w=5u l=0.5u ng=2 as=0.85p ad=0.85p ps=5.9u pd=5.9u $ as xmcmp

* about 75 fF across the outputs, sized between the phase margin of ph8 at ff_hot and the settling
* at ss_cold. Antiparallel, so each output carries one bottom plate.
xcc1 outp outm cap_cmim w=7u l=7u
xcc2 outm outp cap_cmim w=7u l=7u
.ends
