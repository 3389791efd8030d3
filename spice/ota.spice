.subckt ota vdda vssa inp inn outp outn vbp vbpc vbnc vbn vcmo phi1 phi1_b phi2 phi2_b

* INPUT PAIR
xmtail tail vbp vdda vdda sg13_lv_pmos w=48u l=1u ng=6  ; 60 uA tail
xminp foldn inp tail tail sg13_lv_pmos w=120u l=0.5u ng=8  ; weak inversion, area for offset
xminn foldp inn tail tail sg13_lv_pmos w=120u l=0.5u ng=8

* FOLDED CASCODE
xmsinkp foldp vbn vssa vssa sg13_lv_nmos w=60u l=4u ng=6  ; 60 uA sinks, long for offset
xmsinkn foldn vbn vssa vssa sg13_lv_nmos w=60u l=4u ng=6
xmncp outp vbnc foldp vssa sg13_lv_nmos w=20u l=0.5u ng=2
xmncn outn vbnc foldn vssa sg13_lv_nmos w=20u l=0.5u ng=2
xmpcp outp vbpc srcp vdda sg13_lv_pmos w=30u l=0.5u ng=3
xmpcn outn vbpc srcn vdda sg13_lv_pmos w=30u l=0.5u ng=3
xmtopp srcp cmfb vdda vdda sg13_lv_pmos w=28u l=1u ng=4  ; 30 uA, CMFB controlled
xmtopn srcn cmfb vdda vdda sg13_lv_pmos w=28u l=1u ng=4

* SWITCHED-CAPACITOR CMFB
xccp outp cmfb cap_cmim w=8.1u l=8.1u  ; 100 fF sense
xccn outn cmfb cap_cmim w=8.1u l=8.1u
xcsp csop cscp cap_cmim w=8.1u l=8.1u  ; 100 fF refresh, halves CM error per cycle
xcsn cson cscn cap_cmim w=8.1u l=8.1u
xnr1 csop phi1 vcmo vssa sg13_lv_nmos w=0.5u l=0.13u
xpr1 csop phi1_b vcmo vdda sg13_lv_pmos w=1u l=0.13u
xnr2 cscp phi1 vbp vssa sg13_lv_nmos w=0.5u l=0.13u
xpr2 cscp phi1_b vbp vdda sg13_lv_pmos w=1u l=0.13u
xnr3 cson phi1 vcmo vssa sg13_lv_nmos w=0.5u l=0.13u
xpr3 cson phi1_b vcmo vdda sg13_lv_pmos w=1u l=0.13u
xnr4 cscn phi1 vbp vssa sg13_lv_nmos w=0.5u l=0.13u
xpr4 cscn phi1_b vbp vdda sg13_lv_pmos w=1u l=0.13u
xns1 csop phi2 outp vssa sg13_lv_nmos w=0.5u l=0.13u
xps1 csop phi2_b outp vdda sg13_lv_pmos w=1u l=0.13u
xns2 cscp phi2 cmfb vssa sg13_lv_nmos w=0.5u l=0.13u
xps2 cscp phi2_b cmfb vdda sg13_lv_pmos w=1u l=0.13u
xns3 cson phi2 outn vssa sg13_lv_nmos w=0.5u l=0.13u
xps3 cson phi2_b outn vdda sg13_lv_pmos w=1u l=0.13u
xns4 cscn phi2 cmfb vssa sg13_lv_nmos w=0.5u l=0.13u
xps4 cscn phi2_b cmfb vdda sg13_lv_pmos w=1u l=0.13u

* ESTIMATED WIRE LOADS
cw_tail tail vssa 2f
cw_foldp foldp vssa 2f
cw_foldn foldn vssa 2f
cw_srcp srcp vssa 2f
cw_srcn srcn vssa 2f
cw_cmfb cmfb vssa 2f
cw_csop csop vssa 2f
cw_cscp cscp vssa 2f
cw_cson cson vssa 2f
cw_cscn cscn vssa 2f
cw_outp outp vssa 10f
cw_outn outn vssa 10f
cw_phi1 phi1 vssa 5f
cw_phi1_b phi1_b vssa 5f
cw_phi2 phi2 vssa 5f
cw_phi2_b phi2_b vssa 5f
.ends ota
