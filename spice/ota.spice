.subckt ota vdda vssa inp inn outp outn vbp vbpc vbnc vbn vcmo phi1 phi1_b phi2 phi2_b int_reset int_reset_b

xcore vdda vssa inp inn outp outn vbp vbnc vbn cmfb vref foldp foldn srcp srcn gncp gncn gpcp gpcn ota_core

* BOOSTERS
xbnp vdda vssa foldp vbnc gncp vbp ota_boost_n
xbnn vdda vssa foldn vbnc gncn vbp ota_boost_n
xbpp vdda vssa srcp vbpc gpcp vbn ota_boost_p
xbpn vdda vssa srcn vbpc gpcn vbn ota_boost_p

xcmfb vdda vssa outp outn cmfb vref vcmo phi1 phi1_b phi2 phi2_b int_reset int_reset_b ota_cmfb
.ends ota


.subckt ota_core vdda vssa inp inn outp outn vbp vbnc vbn cmfb vref foldp foldn srcp srcn gncp gncn gpcp gpcn

* INPUT PAIR
xmtail tail vbp vdda vdda sg13_lv_pmos w=64u l=1u ng=16  ; 80 uA, 16 fingers of the vbp diode's
xminp foldn inp tail tail sg13_lv_pmos w=120u l=0.5u ng=8  ; weak inversion, area for offset
xminn foldp inn tail tail sg13_lv_pmos w=120u l=0.5u ng=8

* FOLDED BRANCHES
xmsinkp foldp vbn vssa vssa sg13_lv_nmos w=60u l=4u ng=24  ; 60 uA, long for offset
xmsinkn foldn vbn vssa vssa sg13_lv_nmos w=60u l=4u ng=24
xmncp outp gncp foldp vssa sg13_lv_nmos w=20u l=0.5u ng=8  ; 20 uA, weak inversion for headroom
xmncn outn gncn foldn vssa sg13_lv_nmos w=20u l=0.5u ng=8
xmpcp outp gpcp srcp vdda sg13_lv_pmos w=30u l=0.5u ng=8
xmpcn outn gpcn srcn vdda sg13_lv_pmos w=30u l=0.5u ng=8
xmtopp srcp cmfb vdda vdda sg13_lv_pmos w=16u l=1u ng=8  ; 20 uA, CMFB controlled
xmtopn srcn cmfb vdda vdda sg13_lv_pmos w=16u l=1u ng=8

* COMPENSATION
xcop outp vssa cap_cmim w=16.2u l=16.2u  ; 400 fF, main loop near 80 MHz below the boosters
xcon outn vssa cap_cmim w=16.2u l=16.2u

* CMFB REFERENCE
* Two eighth-scale half circuits with the main devices' finger widths, one on each side's booster outputs, with the output tied to the top gate.
* The top replica then carries the sink current less half the tail current at the real node voltages, and its
* gate is the level the CMFB must reproduce.
xmrtp rtp vbp vdda vdda sg13_lv_pmos w=4u l=1u
xmrip rfp vbnc rtp rtp sg13_lv_pmos w=15u l=0.5u  ; gate at the input common mode
xmrsp rfp vbn vssa vssa sg13_lv_nmos w=7.5u l=4u ng=3
xmrnp vref gncp rfp vssa sg13_lv_nmos w=2.5u l=0.5u
xmrcp vref gpcp rsp vdda sg13_lv_pmos w=3.75u l=0.5u
xmrop rsp vref vdda vdda sg13_lv_pmos w=2u l=1u
xmrtn rtn vbp vdda vdda sg13_lv_pmos w=4u l=1u
xmrin rfn vbnc rtn rtn sg13_lv_pmos w=15u l=0.5u
xmrsn rfn vbn vssa vssa sg13_lv_nmos w=7.5u l=4u ng=3
xmrnn vref gncn rfn vssa sg13_lv_nmos w=2.5u l=0.5u
xmrcn vref gpcn rsn vdda sg13_lv_pmos w=3.75u l=0.5u
xmron rsn vref vdda vdda sg13_lv_pmos w=2u l=1u
xcvref vref vdda cap_cmim w=12u l=12u  ; holds vref against the refresh kick
.ends ota_core


* Booster of an NMOS cascode: holds its source x at ref. PMOS input for the 0.25 V level, current-mirror output
* so the gate can rise to vdda - 0.2 V.
.subckt ota_boost_n vdda vssa x ref out vbp
xmt tail vbp vdda vdda sg13_lv_pmos w=4u l=1u  ; 5 uA
xm1 d1 x tail tail sg13_lv_pmos w=8u l=0.5u
xm2 d2 ref tail tail sg13_lv_pmos w=8u l=0.5u
xmd1 d1 d1 vssa vssa sg13_lv_nmos w=0.6u l=0.3u  ; short mirrors keep their poles near 1 GHz
xmd2 d2 d2 vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xmo1 m1 d1 vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xmo2 out d2 vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xmpd m1 m1 vdda vdda sg13_lv_pmos w=1.2u l=0.3u
xmpo out m1 vdda vdda sg13_lv_pmos w=1.2u l=0.3u
xcc out vssa cap_cmim w=8.1u l=8.1u  ; 100 fF, 60 deg in the booster loop at ff and -40 C on the extracted core
.ends ota_boost_n


* Booster of a PMOS cascode: holds its source s at ref. NMOS input, current-mirror output so the gate can fall
* to 0.2 V.
.subckt ota_boost_p vdda vssa s ref out vbn
xmt tail vbn vssa vssa sg13_lv_nmos w=5u l=4u ng=2  ; 5 uA, half the vbn diode
xm1 d1 s tail vssa sg13_lv_nmos w=4u l=0.5u
xm2 d2 ref tail vssa sg13_lv_nmos w=4u l=0.5u
xmd1 d1 d1 vdda vdda sg13_lv_pmos w=1.2u l=0.3u  ; short mirrors keep their poles near 1 GHz
xmd2 d2 d2 vdda vdda sg13_lv_pmos w=1.2u l=0.3u
xmo1 m1 d1 vdda vdda sg13_lv_pmos w=1.2u l=0.3u
xmo2 out d2 vdda vdda sg13_lv_pmos w=1.2u l=0.3u
xmnd m1 m1 vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xmno out m1 vssa vssa sg13_lv_nmos w=0.6u l=0.3u
xcc out vssa cap_cmim w=5.72u l=5.72u  ; 50 fF, 60 deg in the booster loop at ff and -40 C
.ends ota_boost_p


.subckt ota_cmfb vdda vssa outp outn cmfb vref vcmo phi1 phi1_b phi2 phi2_b int_reset int_reset_b

* SENSE CAPACITORS
xccp outp cmfb cap_cmim w=8.1u l=8.1u  ; 100 fF
xccn outn cmfb cap_cmim w=8.1u l=8.1u

* REFRESH CAPACITORS
* Charged to vcmo - vref in phi1 and placed across the sense capacitors in phi2.
xcsp csop cscp cap_cmim w=8.1u l=8.1u  ; 100 fF, halves the common-mode error per cycle
xcsn cson cscn cap_cmim w=8.1u l=8.1u
xnr1 csop phi1 vcmo vssa sg13_lv_nmos w=1u l=0.13u  ; 130 kohm with its PMOS at ss, -40 C; twice as wide shifts the ff common mode 4 mV
xpr1 csop phi1_b vcmo vdda sg13_lv_pmos w=2u l=0.13u
xnr2 cscp phi1 vref vssa sg13_lv_nmos w=1u l=0.13u
xpr2 cscp phi1_b vref vdda sg13_lv_pmos w=2u l=0.13u
xnr3 cson phi1 vcmo vssa sg13_lv_nmos w=1u l=0.13u
xpr3 cson phi1_b vcmo vdda sg13_lv_pmos w=2u l=0.13u
xnr4 cscn phi1 vref vssa sg13_lv_nmos w=1u l=0.13u
xpr4 cscn phi1_b vref vdda sg13_lv_pmos w=2u l=0.13u
xns1 csop phi2 outp vssa sg13_lv_nmos w=1u l=0.13u  ; as the refresh switches, which set the settling at ss, -40 C
xps1 csop phi2_b outp vdda sg13_lv_pmos w=2u l=0.13u
xns2 cscp phi2 cmfb vssa sg13_lv_nmos w=1u l=0.13u
xps2 cscp phi2_b cmfb vdda sg13_lv_pmos w=2u l=0.13u
xns3 cson phi2 outn vssa sg13_lv_nmos w=1u l=0.13u
xps3 cson phi2_b outn vdda sg13_lv_pmos w=2u l=0.13u
xns4 cscn phi2 cmfb vssa sg13_lv_nmos w=1u l=0.13u
xps4 cscn phi2_b cmfb vdda sg13_lv_pmos w=2u l=0.13u

* PRESET
* During reset the CMFB node sits at vref and both outputs at vcmo, which is the state the loop settles to, so
* the common mode needs no warm-up after release.
xnpc cmfb int_reset vref vssa sg13_lv_nmos w=1u l=0.13u
xppc cmfb int_reset_b vref vdda sg13_lv_pmos w=2u l=0.13u
xnpp outp int_reset vcmo vssa sg13_lv_nmos w=1u l=0.5u
xppp outp int_reset_b vcmo vdda sg13_lv_pmos w=2u l=0.5u
xnpn outn int_reset vcmo vssa sg13_lv_nmos w=1u l=0.5u
xppn outn int_reset_b vcmo vdda sg13_lv_pmos w=2u l=0.5u
.ends ota_cmfb
