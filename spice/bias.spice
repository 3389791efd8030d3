.subckt bias vdda vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl

* REFERENCE
xmref ibias ibias vssa vssa sg13_lv_nmos w=10u l=4u ng=2  ; 10 uA reference diode
xrfilt ibias vbn vssa rppd w=0.5u l=40u b=0  ; vbn filter
xcfilt vbn vssa cap_cmim w=20u l=20u  ; vbn filter

* PMOS SOURCE BIAS
xmnp vbp vbn vssa vssa sg13_lv_nmos w=10u l=4u ng=2
xmpd vbp vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=2  ; unit of tail and fold sources
xcvbp vbp vdda cap_cmim w=16u l=16u  ; vbp decoupling

* NMOS CASCODE BIAS
xmpnc vbnc vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=2
xmnca vbnc vbnc ncmid vssa sg13_lv_nmos w=6.7u l=0.5u  ; cascode replica
xmncb ncmid vbnc vssa vssa sg13_lv_nmos w=2u l=4u  ; sets fold node headroom
xcvbnc vbnc vssa cap_cmim w=12u l=12u  ; vbnc decoupling

* PMOS CASCODE BIAS
xmnpc vbpc vbn vssa vssa sg13_lv_nmos w=10u l=4u ng=2
xmpca vbpc vbpc pcmid vdda sg13_lv_pmos w=10u l=0.5u  ; cascode replica
xmpcb pcmid vbpc vdda vdda sg13_lv_pmos w=1.5u l=1u  ; sets source headroom
xcvbpc vbpc vdda cap_cmim w=12u l=12u  ; vbpc decoupling

* DELAY LINE SINK
xmidl idl vbn vssa vssa sg13_lv_nmos w=10u l=4u ng=2

* COMMON-MODE DIVIDER
* Equal rppd units so that the tap ratios (17, 11 and 5 of 24) track the supply.
xrdiv1 vdda dv1 vssa rppd w=0.5u l=6.2u b=0
xrdiv2 dv1 dv2 vssa rppd w=0.5u l=6.2u b=0
xrdiv3 dv2 dv3 vssa rppd w=0.5u l=6.2u b=0
xrdiv4 dv3 dv4 vssa rppd w=0.5u l=6.2u b=0
xrdiv5 dv4 dv5 vssa rppd w=0.5u l=6.2u b=0
xrdiv6 dv5 dv6 vssa rppd w=0.5u l=6.2u b=0
xrdiv7 dv6 vcmc vssa rppd w=0.5u l=6.2u b=0
xrdiv8 vcmc dv8 vssa rppd w=0.5u l=6.2u b=0
xrdiv9 dv8 dv9 vssa rppd w=0.5u l=6.2u b=0
xrdiv10 dv9 dv10 vssa rppd w=0.5u l=6.2u b=0
xrdiv11 dv10 dv11 vssa rppd w=0.5u l=6.2u b=0
xrdiv12 dv11 dv12 vssa rppd w=0.5u l=6.2u b=0
xrdiv13 dv12 vcmo vssa rppd w=0.5u l=6.2u b=0
xrdiv14 vcmo dv14 vssa rppd w=0.5u l=6.2u b=0
xrdiv15 dv14 dv15 vssa rppd w=0.5u l=6.2u b=0
xrdiv16 dv15 dv16 vssa rppd w=0.5u l=6.2u b=0
xrdiv17 dv16 dv17 vssa rppd w=0.5u l=6.2u b=0
xrdiv18 dv17 dv18 vssa rppd w=0.5u l=6.2u b=0
xrdiv19 dv18 vcmi vssa rppd w=0.5u l=6.2u b=0
xrdiv20 vcmi dv20 vssa rppd w=0.5u l=6.2u b=0
xrdiv21 dv20 dv21 vssa rppd w=0.5u l=6.2u b=0
xrdiv22 dv21 dv22 vssa rppd w=0.5u l=6.2u b=0
xrdiv23 dv22 dv23 vssa rppd w=0.5u l=6.2u b=0
xrdiv24 dv23 vssa vssa rppd w=0.5u l=6.2u b=0
xcvcmc vcmc vssa cap_cmim w=36u l=36u  ; vcmc decoupling
xcvcmo vcmo vssa cap_cmim w=36u l=36u  ; vcmo decoupling
xcvcmi vcmi vssa cap_cmim w=36u l=36u  ; vcmi decoupling

* ESTIMATED WIRE LOADS
cw_vbp vbp vssa 5f
cw_vbpc vbpc vssa 5f
cw_vbnc vbnc vssa 5f
cw_vbn vbn vssa 5f
cw_ncmid ncmid vssa 5f
cw_pcmid pcmid vssa 5f
.ends bias
