.subckt modulator inp inn refp refn vcm vcmo ibias clk en bs vdd vddd vss

* bias
xbias ibias vbp vbn vcmn ens ensb vdd vss bias

* first integrator
xsw1 inp inn refp refn vcm bp1 tp1 gp1 x1p bn1 tn1 gn1 x1n p1 p1d p2 selp seln rst rstb vdd vss sw1
xcaps1 bp1 tp1 gp1 x1p bn1 tn1 gn1 x1n vss caps1
xota1 gn1 gp1 x1p x1n vbp vbn vcmn vcmo p1d p1db p2d p2db vdd vss ota1

* second integrator
xsw2 x1p x1n refp refn vcm ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd vss sw2
xcaps2 ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n vss caps2
xota2 gn2 gp2 x2p x2n vbp vbn vcmn vcmo p1d p1db p2d p2db vdd vss ota2

* quantizer and clocks
xcmp x2p x2n p1 rst v vb vddd vss cmp
xclk clk en v vb p1 p1d p1db p2 p2d p2db selp seln rst rstb ens ensb bs vddd vss clkgen

* estimated wire loads
* summing nodes are kept short beside ota1, the phase lines run the length of both arrays
xwgp1 gp1 vss cparasitic c=5f
xwgn1 gn1 vss cparasitic c=5f
xwtp1 tp1 vss cparasitic c=5f
xwtn1 tn1 vss cparasitic c=5f
xwbp1 bp1 vss cparasitic c=10f
xwbn1 bn1 vss cparasitic c=10f
xwx1p x1p vss cparasitic c=20f
xwx1n x1n vss cparasitic c=20f
xwgp2 gp2 vss cparasitic c=3f
xwgn2 gn2 vss cparasitic c=3f
xwx2p x2p vss cparasitic c=10f
xwx2n x2n vss cparasitic c=10f
xwp1 p1 vss cparasitic c=25f
xwp1d p1d vss cparasitic c=25f
xwp1db p1db vss cparasitic c=25f
xwp2 p2 vss cparasitic c=25f
xwp2d p2d vss cparasitic c=25f
xwp2db p2db vss cparasitic c=25f
xwselp selp vss cparasitic c=20f
xwseln seln vss cparasitic c=20f
xwrst rst vss cparasitic c=20f
xwrstb rstb vss cparasitic c=20f
xwvbp vbp vss cparasitic c=20f
xwvbn vbn vss cparasitic c=20f
xwvcmn vcmn vss cparasitic c=20f
* the enable lines run from the clock generator to the bias, the decision lines from the comparator beside it
xwens ens vss cparasitic c=10f
xwensb ensb vss cparasitic c=10f
xwv v vss cparasitic c=5f
xwvb vb vss cparasitic c=5f
.ends modulator
