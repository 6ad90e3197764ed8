.subckt amp xp xm outp outm vcm vbcm nb vcasn vcasp rs rsb cmfbo cmfbi vdda vss
xota xp xm outp outm cmfbi nb vcasn vcasp vdda vss ota
xcmfb outp outm vcm vbcm cmfbo rs rsb vdda vss cmfb

* estimated wire loads
cw_xp xp vss 4f
cw_xm xm vss 4f
cw_outp outp vss 8f
cw_outm outm vss 8f
cw_cmfb cmfbi vss 2f
.ends
