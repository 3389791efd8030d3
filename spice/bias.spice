.subckt bias vdda vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl

* REFERENCE
xmref ibias ibias vssa vssa sg13_lv_nmos w=10u l=4u ng=4  ; 10 uA, 2.5 um fingers as in every vbn mirror
xrfilt ibias vbn vssa rppd w=0.5u l=40u b=0  ; vbn filter
xcfilt vbn vssa cap_cmim w=20u l=20u  ; vbn filter

* PMOS SOURCE BIAS
xmnp vbp vbn vssa vssa sg13_lv_nmos w=10u l=4u ng=4
xmpd vbp vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=2  ; 4 um fingers as in every vbp mirror
xcvbp vbp vdda cap_cmim w=16u l=16u  ; vbp decoupling

* DELAY LINE SINK
xmidl idl vbn vssa vssa sg13_lv_nmos w=10u l=4u ng=4

* COMMON-MODE DIVIDER
* Equal rppd units, so the taps track the supply: vbpc 19, vcmc 17, vcmo 12, vcmi and vbnc 5 of 24.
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
xrdiv12 dv11 vcmo vssa rppd w=0.5u l=6.2u b=0
xrdiv13 vcmo dv13 vssa rppd w=0.5u l=6.2u b=0
xrdiv14 dv13 dv14 vssa rppd w=0.5u l=6.2u b=0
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

* BOOSTER REFERENCES
* vbnc holds the fold nodes at the input common mode and vbpc the PMOS cascode sources at 19/24 of the supply.
* Both feed gates only, so the filters carry no current.
xrvbnc vcmi vbnc vssa rppd w=0.5u l=20u b=0
xcvbnc vbnc vssa cap_cmim w=16u l=16u
xrvbpc dv5 vbpc vssa rppd w=0.5u l=20u b=0
xcvbpc vbpc vdda cap_cmim w=16u l=16u

* ESTIMATED WIRE LOADS
cw_vbp vbp vssa 5f
cw_vbpc vbpc vssa 5f
cw_vbnc vbnc vssa 5f
cw_vbn vbn vssa 5f
.ends bias
