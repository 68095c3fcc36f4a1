.subckt caps2 ap dp tp gp op an dn tn gn on vss

* c1 and a2 capacitors, one 0.25 pF unit each for c1 = a2 = 0.25 against ci2
xc1p tp ap cap_cmim w=12.85u l=12.85u
xc1n tn an cap_cmim w=12.85u l=12.85u
xa2p tp dp cap_cmim w=12.85u l=12.85u
xa2n tn dn cap_cmim w=12.85u l=12.85u

* integrating capacitor ci2, 4 units of 0.25 pF a side
* 1 pF keeps ota2 at a quarter of ota1's load
xcip1 gp op cap_cmim w=12.85u l=12.85u
xcip2 gp op cap_cmim w=12.85u l=12.85u
xcip3 gp op cap_cmim w=12.85u l=12.85u
xcip4 gp op cap_cmim w=12.85u l=12.85u
xcin1 gn on cap_cmim w=12.85u l=12.85u
xcin2 gn on cap_cmim w=12.85u l=12.85u
xcin3 gn on cap_cmim w=12.85u l=12.85u
xcin4 gn on cap_cmim w=12.85u l=12.85u

* vss ties only the ring of dummy units and the substrate tap ring in the layout, whose extraction carries the
* bottom-plate parasitics that an estimate here stood for
.ends caps2
