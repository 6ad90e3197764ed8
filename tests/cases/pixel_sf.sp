* pixel source follower: ideal level behind its 1/gm, with the column line
.subckt pixel_sf vinp vinm vcm params: vid=0
bsource_p source_p 0 v=v(vcm)+vid/2
bsource_m source_m 0 v=v(vcm)-vid/2
rsf_p source_p vinp 10k
rsf_m source_m vinm 10k
ccol_p vinp 0 1p
ccol_m vinm 0 1p
.ends
