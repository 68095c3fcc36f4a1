* switch on-resistance sweep of sw1 and sw2

* node levels, each swept in its own dc run
vcin cin_src 0 dc 0.30
rcin cin_src cin 1k
vcref cref_src 0 dc 0.30
rcref cref_src cref 1k
vcsum csum_src 0 dc 0.30
rcsum csum_src csum 1k
vcmid cmid_src 0 dc 0.55
rcmid cmid_src cmid 1k

* gate levels
vdd vdd 0 dc {vdd}
vgon gon 0 dc {vddd}
vgoff goff 0 dc 0
rhigh gon ghigh 100
rlow goff glow 100

* one copy of a cell for each gate signal, with that gate alone on
* each measured switch takes 1 uA from its group node into its metered end, so the group node carries no net test current
* ports inp inn refp refn vcm bp tp gp op bn tn gn on p1 p1d p2 selp seln rst rstb vdd vss

* sw1 input sampling on p1d
xs1a s1a_inp s1a_inn cref cref csum cin csum csum cmid cin csum csum cmid glow s1a_p1d glow glow glow glow ghigh vdd 0 sw1
rs1a gon s1a_p1d 100
is1a_inp cin s1a_inp 1u
is1a_inn cin s1a_inn 1u

* sw1 top plates on p1
xs1b cin cin cref cref csum cin s1b_tp csum cmid cin s1b_tn csum cmid s1b_p1 glow glow glow glow glow ghigh vdd 0 sw1
rs1b gon s1b_p1 100
is1b_tp csum s1b_tp 1u
is1b_tn csum s1b_tn 1u

* sw1 charge transfer on p2
xs1c cin cin cref cref csum cin s1c_tp csum cmid cin s1c_tn csum cmid glow glow s1c_p2 glow glow glow ghigh vdd 0 sw1
rs1c gon s1c_p2 100
is1c_tp csum s1c_tp 1u
is1c_tn csum s1c_tn 1u

* sw1 references on selp
xs1d cin cin s1d_refp s1d_refn csum cref csum csum cmid cref csum csum cmid glow glow glow s1d_selp glow glow ghigh vdd 0 sw1
rs1d gon s1d_selp 100
is1d_refp cref s1d_refp 1u
is1d_refn cref s1d_refn 1u

* sw1 references on seln
xs1e cin cin s1e_refp s1e_refn csum cref csum csum cmid cref csum csum cmid glow glow glow glow s1e_seln glow ghigh vdd 0 sw1
rs1e gon s1e_seln 100
is1e_refp cref s1e_refp 1u
is1e_refn cref s1e_refn 1u

* sw1 reset on rst
xs1f cin cin cref cref csum cin csum s1f_gp s1f_op cin csum s1f_gn cmid glow glow glow glow glow s1f_rst s1f_rstb vdd 0 sw1
rs1f gon s1f_rst 100
rs1fb goff s1f_rstb 100
is1f_gp csum s1f_gp 1u
is1f_gn csum s1f_gn 1u
is1f_op cmid s1f_op 1u

* ports x1p x1n refp refn vcm ap dp tp gp op an dn tn gn on p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd vss

* sw2 x1 sampling and a2 reset on p1d
* the a2 plates are swept over the reference range, since they close from either reference
xs2a s2a_x1p s2a_x1n cref cref cref cmid s2a_dp csum csum cmid cmid s2a_dn csum csum cmid glow s2a_p1d s2a_p1db glow glow ghigh glow glow glow ghigh vdd 0 sw2
rs2a gon s2a_p1d 100
rs2ab goff s2a_p1db 100
is2a_x1p cmid s2a_x1p 1u
is2a_x1n cmid s2a_x1n 1u
is2a_dp cref s2a_dp 1u
is2a_dn cref s2a_dn 1u

* sw2 c1 plate short on p2d
xs2b cmid cmid cref cref csum s2b_ap cref csum csum cmid cmid cref csum csum cmid glow glow ghigh glow s2b_p2d s2b_p2db glow glow glow ghigh vdd 0 sw2
rs2b gon s2b_p2d 100
rs2bb goff s2b_p2db 100
is2b_ap cmid s2b_ap 1u

* sw2 top plates on p1
xs2c cmid cmid cref cref csum cmid cref s2c_tp csum cmid cmid cref s2c_tn csum cmid s2c_p1 glow ghigh glow glow ghigh glow glow glow ghigh vdd 0 sw2
rs2c gon s2c_p1 100
is2c_tp csum s2c_tp 1u
is2c_tn csum s2c_tn 1u

* sw2 charge transfer on p2
xs2d cmid cmid cref cref csum cmid cref s2d_tp csum cmid cmid cref s2d_tn csum cmid glow glow ghigh s2d_p2 glow ghigh glow glow glow ghigh vdd 0 sw2
rs2d gon s2d_p2 100
is2d_tp csum s2d_tp 1u
is2d_tn csum s2d_tn 1u

* sw2 a2 references on selp
xs2e cmid cmid s2e_refp s2e_refn csum cmid cref csum csum cmid cmid cref csum csum cmid glow glow ghigh glow glow ghigh s2e_selp glow glow ghigh vdd 0 sw2
rs2e gon s2e_selp 100
is2e_refp cref s2e_refp 1u
is2e_refn cref s2e_refn 1u

* sw2 a2 references on seln
xs2f cmid cmid s2f_refp s2f_refn csum cmid cref csum csum cmid cmid cref csum csum cmid glow glow ghigh glow glow ghigh glow s2f_seln glow ghigh vdd 0 sw2
rs2f gon s2f_seln 100
is2f_refp cref s2f_refp 1u
is2f_refn cref s2f_refn 1u

* sw2 reset on rst
xs2g cmid cmid cref cref csum cmid cref csum s2g_gp s2g_op cmid cref csum s2g_gn cmid glow glow ghigh glow glow ghigh glow glow s2g_rst s2g_rstb vdd 0 sw2
rs2g gon s2g_rst 100
rs2gb goff s2g_rstb 100
is2g_gp csum s2g_gp 1u
is2g_gn csum s2g_gn 1u
is2g_op cmid s2g_op 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inputs
save v(cin) v(s1a_inp) v(s1a_inn)
dc vcin 0.18 0.42 0.01
wrdata switch_input.txt v(cin) v(s1a_inp) v(s1a_inn)

* references and a2 plates
save v(cref) v(s1d_refp) v(s1d_refn) v(s1e_refp) v(s1e_refn) v(s2a_dp) v(s2a_dn) v(s2e_refp) v(s2e_refn) v(s2f_refp) v(s2f_refn)
dc vcref 0.15 0.45 0.01
wrdata switch_reference.txt v(cref) v(s1d_refp) v(s1d_refn) v(s1e_refp) v(s1e_refn) v(s2a_dp) v(s2a_dn) v(s2e_refp) v(s2e_refn) v(s2f_refp) v(s2f_refn)

* summing nodes and vcm
save v(csum) v(s1b_tp) v(s1b_tn) v(s1c_tp) v(s1c_tn) v(s1f_gp) v(s1f_gn) v(s2c_tp) v(s2c_tn) v(s2d_tp) v(s2d_tn) v(s2g_gp) v(s2g_gn)
dc vcsum 0.25 0.35 0.01
wrdata switch_summing.txt v(csum) v(s1b_tp) v(s1b_tn) v(s1c_tp) v(s1c_tn) v(s1f_gp) v(s1f_gn) v(s2c_tp) v(s2c_tn) v(s2d_tp) v(s2d_tn) v(s2g_gp) v(s2g_gn)

* x1 and ota outputs
save v(cmid) v(s1f_op) v(s2a_x1p) v(s2a_x1n) v(s2b_ap) v(s2g_op)
dc vcmid 0.20 0.90 0.01
wrdata switch_midrail.txt v(cmid) v(s1f_op) v(s2a_x1p) v(s2a_x1n) v(s2b_ap) v(s2g_op)
.endc
.end
