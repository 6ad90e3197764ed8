.subckt amp xp xm outp outm vcm vbcm nb vcasn vcasp rs rsb cmfbo cmfbi vdda vss
xota xp xm outp outm cmfbi nb vcasn vcasp vdda vss ota
xcmfb outp outm vcm vbcm cmfbo rs rsb vdda vss cmfb
.ends
