.subckt frontend vdda vssa tap tapref cal phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi sump sumn

* INPUT MUX
xinvcal cal_b cal vdda vssa sg13g2_inv_1
xmmuxt inp cal_b tap vssa sg13_lv_nmos w=8u l=0.13u  ; raw: tap on + side
xmmuxc inp cal tapref vssa sg13_lv_nmos w=8u l=0.13u  ; cal: tapref on + side
xmmuxr inn vdda tapref vssa sg13_lv_nmos w=8u l=0.13u  ; always on, matches + side

* SAMPLING CAPACITORS
xcsp1 topp botp cap_cmim w=5.72u l=5.72u
xcsp2 topp botp cap_cmim w=5.72u l=5.72u
xcsp3 topp botp cap_cmim w=5.72u l=5.72u
xcsp4 topp botp cap_cmim w=5.72u l=5.72u
xcsp5 topp botp cap_cmim w=5.72u l=5.72u
xcsn1 topn botn cap_cmim w=5.72u l=5.72u
xcsn2 topn botn cap_cmim w=5.72u l=5.72u
xcsn3 topn botn cap_cmim w=5.72u l=5.72u
xcsn4 topn botn cap_cmim w=5.72u l=5.72u
xcsn5 topn botn cap_cmim w=5.72u l=5.72u

* PEDESTAL CAPACITORS
xcpedp topp pedp cap_cmim w=5.72u l=5.72u
xcpedn topn pedn cap_cmim w=5.72u l=5.72u

* TRACK SWITCHES
xmbotp botp phi1 inp vssa sg13_lv_nmos w=5u l=0.13u
xmbotn botn phi1 inn vssa sg13_lv_nmos w=5u l=0.13u
xmtopp topp phi1e vcmi vssa sg13_lv_nmos w=6u l=0.13u  ; opens first, sets sampling instant
xmtopn topn phi1e vcmi vssa sg13_lv_nmos w=6u l=0.13u

* TRANSFER SWITCHES
* Both bottom plates go to tapref, so every transfer returns the summing nodes' common mode toward vcmi.
xmxfrp botp phi2 inn vssa sg13_lv_nmos w=5u l=0.13u
xmxfrn botn phi2 inn vssa sg13_lv_nmos w=5u l=0.13u
xmsump topp phi2 sump vssa sg13_lv_nmos w=4u l=0.13u
xmsumn topn phi2 sumn vssa sg13_lv_nmos w=4u l=0.13u

* PEDESTAL DIVIDER
* Eight equal units between refp and refn, so the taps sit 50 mV apart near refn.
xrped1 refp pd1 vssa rppd w=0.5u l=19u b=0
xrped2 pd1 pd2 vssa rppd w=0.5u l=19u b=0
xrped3 pd2 pd3 vssa rppd w=0.5u l=19u b=0
xrped4 pd3 pd4 vssa rppd w=0.5u l=19u b=0
xrped5 pd4 pd5 vssa rppd w=0.5u l=19u b=0
xrped6 pd5 pedhi vssa rppd w=0.5u l=19u b=0
xrped7 pedhi pedlo vssa rppd w=0.5u l=19u b=0
xrped8 pedlo refn vssa rppd w=0.5u l=19u b=0

* PEDESTAL SWITCHES
xmnpedp pedp phi1 pedhi vssa sg13_lv_nmos w=1u l=0.13u
xmppedp pedp phi1_b pedhi vdda sg13_lv_pmos w=2u l=0.13u
xmnpedn pedn phi1 pedlo vssa sg13_lv_nmos w=1u l=0.13u
xmppedn pedn phi1_b pedlo vdda sg13_lv_pmos w=2u l=0.13u
xmnpedsh pedp phi2 pedn vssa sg13_lv_nmos w=1u l=0.13u
xmppedsh pedp phi2_b pedn vdda sg13_lv_pmos w=2u l=0.13u
.ends frontend
