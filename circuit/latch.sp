.subckt latch inp inm refp refm strobe outp outm vdda vss

* tail and precharge
xtail tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ keeps tail near vss, since a 0.5u tail moved the threshold 18 mV at ss_cold
xpreop outp strobe vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharges in well under the 24 ns of reset
xpreom outm strobe vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xpreop
xpremp midp strobe vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xpreop, clears the last decision from midp
xpremm midm strobe vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xpremp

* cross-coupled pair
xlatchpp outp outm vdda vdda sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ over minimum length for matching, still regenerates in 0.3 ns
xlatchpm outm outp vdda vdda sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xlatchpp
xlatchnp outp outm midp vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um^2, its offset is divided by the integration gain
xlatchnm outm outp midm vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xlatchnp

* weighted input pairs
* the threshold is (W34/W12)(refp - refm) because both pairs share the common
* mode of 0.6 V, so the even-order part of their square law cancels
xsignalm midp inm tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W12, 2 um^2 for about 4 mV sigma of pair offset, l=0.5u for a Vt low enough that refm at 0.4 V conducts
xrefp midp refp tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W34 is W12/4 for a Vref/4 threshold, same length as the signal pair to track it
xsignalp midm inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xsignalm
xrefm midm refm tail vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xrefp

* wiring
cw_outp outp vss 1f
cw_outm outm vss 1f
cw_midp midp vss 0.5f
cw_midm midm vss 0.5f
cw_tail tail vss 1f
.ends
