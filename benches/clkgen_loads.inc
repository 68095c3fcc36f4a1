* the clock generator's loads as in the modulator, shared by the clock decks

* analog levels for the switch nodes
vlow low_src 0 dc 0.30
rlow low_src low 1k
vmid mid_src 0 dc 0.55
rmid mid_src mid 1k

* comparator input, alternating sign every clock so that both dac selects switch and v toggles
vcmpp cmpp_src 0 pulse(0.545 0.555 {0.25*period} 2n 2n {period-2n} {2*period})
vcmpn cmpn_src 0 pulse(0.555 0.545 {0.25*period} 2n 2n {period-2n} {2*period})
rcmpp cmpp_src cmpp 1k
rcmpn cmpn_src cmpn 1k

xclk clk en v vb p1 p1d p1db p2 p2d p2db selp seln rst rstb ens ensb bs vddd 0 clkgen

* switches, comparator and the decimator's input flip-flop
xsw1 low low low low low low low low mid low low low mid p1 p1d p2 selp seln rst rstb vdd 0 sw1
xsw2 mid mid low low low mid low low low mid mid low low low mid p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd 0 sw2
xcmp cmpp cmpn p1 rst v vb vddd 0 cmp
xbsff bsq clk bs en vddd 0 sg13g2_dfrbpq_1

* wire loads, estimated until layout
xwp1 p1 0 cparasitic c=30f
xwp1d p1d 0 cparasitic c=30f
xwp1db p1db 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp2d p2d 0 cparasitic c=30f
xwp2db p2db 0 cparasitic c=30f
xwselp selp 0 cparasitic c=30f
xwseln seln 0 cparasitic c=30f
xwrst rst 0 cparasitic c=30f
xwrstb rstb 0 cparasitic c=30f

* starting guess for the logic, held in power-down
* without it the operating point at ss, -20 C does not converge, and the transient fallback is not accepted
.nodeset v(clk)=0 v(en)=0 v(p1)={vddd} v(p1d)={vddd} v(p1db)=0 v(p2)=0 v(p2d)=0 v(p2db)={vddd}
.nodeset v(selp)=0 v(seln)=0 v(rst)={vddd} v(rstb)=0 v(ens)=0 v(ensb)={vddd} v(v)=0 v(vb)={vddd}
