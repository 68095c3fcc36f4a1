.subckt caps1 bp tp gp op bn tn gn on vss

* sampling capacitor cs1, 4 units of 0.5 pF a side
* 18.2 um squares give 0.500 pF with the edge term, and kT/C at 85 C stays near 8.8 uVrms
xcsp1 tp bp cap_cmim w=18.2u l=18.2u
xcsp2 tp bp cap_cmim w=18.2u l=18.2u
xcsp3 tp bp cap_cmim w=18.2u l=18.2u
xcsp4 tp bp cap_cmim w=18.2u l=18.2u
xcsn1 tn bn cap_cmim w=18.2u l=18.2u
xcsn2 tn bn cap_cmim w=18.2u l=18.2u
xcsn3 tn bn cap_cmim w=18.2u l=18.2u
xcsn4 tn bn cap_cmim w=18.2u l=18.2u

* integrating capacitor ci1, 8 units a side for a1 = 0.5
xcip1 gp op cap_cmim w=18.2u l=18.2u
xcip2 gp op cap_cmim w=18.2u l=18.2u
xcip3 gp op cap_cmim w=18.2u l=18.2u
xcip4 gp op cap_cmim w=18.2u l=18.2u
xcip5 gp op cap_cmim w=18.2u l=18.2u
xcip6 gp op cap_cmim w=18.2u l=18.2u
xcip7 gp op cap_cmim w=18.2u l=18.2u
xcip8 gp op cap_cmim w=18.2u l=18.2u
xcin1 gn on cap_cmim w=18.2u l=18.2u
xcin2 gn on cap_cmim w=18.2u l=18.2u
xcin3 gn on cap_cmim w=18.2u l=18.2u
xcin4 gn on cap_cmim w=18.2u l=18.2u
xcin5 gn on cap_cmim w=18.2u l=18.2u
xcin6 gn on cap_cmim w=18.2u l=18.2u
xcin7 gn on cap_cmim w=18.2u l=18.2u
xcin8 gn on cap_cmim w=18.2u l=18.2u

* vss ties only the ring of dummy units in the layout, which lvs drops as shorted
.ends caps1
