.subckt delay_dac vdda vssa idl trim0 trim1 trim2 trim3 vbn

* REFERENCE
* The idl diode runs 10 uA as 24 units, so one unit is 0.42 uA and the output is 17 + trim units.
* With 14 fixed units ss_cold needed trim 15 and still ran 2.5% slow.
xmref idl idl vdda vdda sg13_lv_pmos w=1u l=2u m=24 ; reference diode
xmfix vbn idl vdda vdda sg13_lv_pmos w=1u l=2u m=17 ; fixed 17 units

* TRIM BITS
xitrim0 trim0_b trim0 vdda vssa sg13g2_inv_1
xmsw0 src0 trim0_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xmbit0 vbn idl src0 vdda sg13_lv_pmos w=1u l=2u m=1 ; 1 unit
xitrim1 trim1_b trim1 vdda vssa sg13g2_inv_1
xmsw1 src1 trim1_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xmbit1 vbn idl src1 vdda sg13_lv_pmos w=1u l=2u m=2 ; 2 units
xitrim2 trim2_b trim2 vdda vssa sg13g2_inv_1
xmsw2 src2 trim2_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xmbit2 vbn idl src2 vdda sg13_lv_pmos w=1u l=2u m=4 ; 4 units
xitrim3 trim3_b trim3 vdda vssa sg13g2_inv_1
xmsw3 src3 trim3_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xmbit3 vbn idl src3 vdda sg13_lv_pmos w=1u l=2u m=8 ; 8 units

* OUTPUT DIODE
xmdiode vbn vbn vssa vssa sg13_lv_nmos w=1u l=1u m=2 ; cell current is half the DAC current
.ends delay_dac
