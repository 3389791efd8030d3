* Written by tools/make_delay_line.py 16: edit the generator, not this file
.subckt delay_line vdda vssa in base0 base1 base2 sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 idl out

* BIAS AND TRIM DAC
* The idl diode runs 10 uA as 24 units, so one unit is 0.42 uA; the DAC output is 14 + trim units.
xmref idl idl vdda vdda sg13_lv_pmos w=1u l=2u m=24 ; reference diode
xmfix vbn idl vdda vdda sg13_lv_pmos w=1u l=2u m=14 ; fixed 14 units
xitrim0 trim0_b trim0 vdda vssa sg13g2_inv_1
xmsw0 src0 trim0_b vdda vdda sg13_lv_pmos w=1u l=0.13u ; trim switch
xmbit0 vbn idl src0 vdda sg13_lv_pmos w=1u l=2u m=1 ; 1 unit
xitrim1 trim1_b trim1 vdda vssa sg13g2_inv_1
xmsw1 src1 trim1_b vdda vdda sg13_lv_pmos w=1u l=0.13u ; trim switch
xmbit1 vbn idl src1 vdda sg13_lv_pmos w=1u l=2u m=2 ; 2 units
xitrim2 trim2_b trim2 vdda vssa sg13g2_inv_1
xmsw2 src2 trim2_b vdda vdda sg13_lv_pmos w=1u l=0.13u ; trim switch
xmbit2 vbn idl src2 vdda sg13_lv_pmos w=1u l=2u m=4 ; 4 units
xitrim3 trim3_b trim3 vdda vssa sg13g2_inv_1
xmsw3 src3 trim3_b vdda vdda sg13_lv_pmos w=1u l=0.13u ; trim switch
xmbit3 vbn idl src3 vdda sg13_lv_pmos w=1u l=2u m=8 ; 8 units
xmdiode vbn vbn vssa vssa sg13_lv_nmos w=1u l=1u m=2 ; cell current is half the DAC current
cvbn vbn vssa 20f ; estimated wire load

* INPUT
xbin d0 in vdda vssa sg13g2_buf_1

* PRE-DELAY AND BASE TAPS
* Every inverter is starved on its NMOS side only, so each edge of the strobe sees one
* starved stage per tap and the strobe keeps its width along the line.
xpd1a d1_mid d0 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd1a d1_mid d0 sd1a vssa sg13_lv_nmos w=1u l=0.13u
xsd1a sd1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd1b d1 d1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd1b d1 d1_mid sd1b vssa sg13_lv_nmos w=1u l=0.13u
xsd1b sd1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd2a d2_mid d1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd2a d2_mid d1 sd2a vssa sg13_lv_nmos w=1u l=0.13u
xsd2a sd2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd2b d2 d2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd2b d2 d2_mid sd2b vssa sg13_lv_nmos w=1u l=0.13u
xsd2b sd2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd3a d3_mid d2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd3a d3_mid d2 sd3a vssa sg13_lv_nmos w=1u l=0.13u
xsd3a sd3a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd3b d3 d3_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd3b d3 d3_mid sd3b vssa sg13_lv_nmos w=1u l=0.13u
xsd3b sd3b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd4a d4_mid d3 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd4a d4_mid d3 sd4a vssa sg13_lv_nmos w=1u l=0.13u
xsd4a sd4a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd4b d4 d4_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd4b d4 d4_mid sd4b vssa sg13_lv_nmos w=1u l=0.13u
xsd4b sd4b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd5a d5_mid d4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd5a d5_mid d4 sd5a vssa sg13_lv_nmos w=1u l=0.13u
xsd5a sd5a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd5b d5 d5_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd5b d5 d5_mid sd5b vssa sg13_lv_nmos w=1u l=0.13u
xsd5b sd5b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd6a d6_mid d5 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd6a d6_mid d5 sd6a vssa sg13_lv_nmos w=1u l=0.13u
xsd6a sd6a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd6b d6 d6_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd6b d6 d6_mid sd6b vssa sg13_lv_nmos w=1u l=0.13u
xsd6b sd6b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd7a d7_mid d6 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd7a d7_mid d6 sd7a vssa sg13_lv_nmos w=1u l=0.13u
xsd7a sd7a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd7b d7 d7_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd7b d7 d7_mid sd7b vssa sg13_lv_nmos w=1u l=0.13u
xsd7b sd7b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd8a d8_mid d7 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd8a d8_mid d7 sd8a vssa sg13_lv_nmos w=1u l=0.13u
xsd8a sd8a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd8b d8 d8_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd8b d8 d8_mid sd8b vssa sg13_lv_nmos w=1u l=0.13u
xsd8b sd8b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd9a d9_mid d8 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd9a d9_mid d8 sd9a vssa sg13_lv_nmos w=1u l=0.13u
xsd9a sd9a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd9b d9 d9_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd9b d9 d9_mid sd9b vssa sg13_lv_nmos w=1u l=0.13u
xsd9b sd9b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd10a d10_mid d9 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd10a d10_mid d9 sd10a vssa sg13_lv_nmos w=1u l=0.13u
xsd10a sd10a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd10b d10 d10_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd10b d10 d10_mid sd10b vssa sg13_lv_nmos w=1u l=0.13u
xsd10b sd10b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd11a d11_mid d10 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd11a d11_mid d10 sd11a vssa sg13_lv_nmos w=1u l=0.13u
xsd11a sd11a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd11b d11 d11_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd11b d11 d11_mid sd11b vssa sg13_lv_nmos w=1u l=0.13u
xsd11b sd11b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd12a d12_mid d11 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd12a d12_mid d11 sd12a vssa sg13_lv_nmos w=1u l=0.13u
xsd12a sd12a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd12b d12 d12_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd12b d12 d12_mid sd12b vssa sg13_lv_nmos w=1u l=0.13u
xsd12b sd12b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd13a d13_mid d12 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd13a d13_mid d12 sd13a vssa sg13_lv_nmos w=1u l=0.13u
xsd13a sd13a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd13b d13 d13_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd13b d13 d13_mid sd13b vssa sg13_lv_nmos w=1u l=0.13u
xsd13b sd13b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd14a d14_mid d13 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd14a d14_mid d13 sd14a vssa sg13_lv_nmos w=1u l=0.13u
xsd14a sd14a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd14b d14 d14_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd14b d14 d14_mid sd14b vssa sg13_lv_nmos w=1u l=0.13u
xsd14b sd14b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd15a d15_mid d14 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd15a d15_mid d14 sd15a vssa sg13_lv_nmos w=1u l=0.13u
xsd15a sd15a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd15b d15 d15_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd15b d15 d15_mid sd15b vssa sg13_lv_nmos w=1u l=0.13u
xsd15b sd15b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd16a d16_mid d15 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd16a d16_mid d15 sd16a vssa sg13_lv_nmos w=1u l=0.13u
xsd16a sd16a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd16b d16 d16_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd16b d16 d16_mid sd16b vssa sg13_lv_nmos w=1u l=0.13u
xsd16b sd16b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd17a d17_mid d16 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd17a d17_mid d16 sd17a vssa sg13_lv_nmos w=1u l=0.13u
xsd17a sd17a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd17b d17 d17_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd17b d17 d17_mid sd17b vssa sg13_lv_nmos w=1u l=0.13u
xsd17b sd17b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd18a d18_mid d17 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd18a d18_mid d17 sd18a vssa sg13_lv_nmos w=1u l=0.13u
xsd18a sd18a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd18b d18 d18_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd18b d18 d18_mid sd18b vssa sg13_lv_nmos w=1u l=0.13u
xsd18b sd18b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd19a d19_mid d18 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd19a d19_mid d18 sd19a vssa sg13_lv_nmos w=1u l=0.13u
xsd19a sd19a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd19b d19 d19_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd19b d19 d19_mid sd19b vssa sg13_lv_nmos w=1u l=0.13u
xsd19b sd19b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd20a d20_mid d19 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd20a d20_mid d19 sd20a vssa sg13_lv_nmos w=1u l=0.13u
xsd20a sd20a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd20b d20 d20_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd20b d20 d20_mid sd20b vssa sg13_lv_nmos w=1u l=0.13u
xsd20b sd20b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd21a d21_mid d20 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd21a d21_mid d20 sd21a vssa sg13_lv_nmos w=1u l=0.13u
xsd21a sd21a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd21b d21 d21_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd21b d21 d21_mid sd21b vssa sg13_lv_nmos w=1u l=0.13u
xsd21b sd21b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd22a d22_mid d21 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd22a d22_mid d21 sd22a vssa sg13_lv_nmos w=1u l=0.13u
xsd22a sd22a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd22b d22 d22_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd22b d22 d22_mid sd22b vssa sg13_lv_nmos w=1u l=0.13u
xsd22b sd22b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd23a d23_mid d22 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd23a d23_mid d22 sd23a vssa sg13_lv_nmos w=1u l=0.13u
xsd23a sd23a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpd23b d23 d23_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnd23b d23 d23_mid sd23b vssa sg13_lv_nmos w=1u l=0.13u
xsd23b sd23b vbn vssa vssa sg13_lv_nmos w=1u l=1u

* BASE MUX
xbm0 bmux0 d15 d16 d17 d18 base0 base1 vdda vssa sg13g2_mux4_1
xbm1 bmux1 d19 d20 d21 d22 base0 base1 vdda vssa sg13g2_mux4_1
xbm2 l0 bmux0 bmux1 base2 vdda vssa sg13g2_mux2_1
cl0 l0 vssa 5f ; estimated wire load

* TAPPED LINE
xpl1a l1_mid l0 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl1a l1_mid l0 sl1a vssa sg13_lv_nmos w=1u l=0.13u
xsl1a sl1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl1b l1 l1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl1b l1 l1_mid sl1b vssa sg13_lv_nmos w=1u l=0.13u
xsl1b sl1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2a l2_mid l1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2a l2_mid l1 sl2a vssa sg13_lv_nmos w=1u l=0.13u
xsl2a sl2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2b l2 l2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2b l2 l2_mid sl2b vssa sg13_lv_nmos w=1u l=0.13u
xsl2b sl2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3a l3_mid l2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3a l3_mid l2 sl3a vssa sg13_lv_nmos w=1u l=0.13u
xsl3a sl3a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3b l3 l3_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3b l3 l3_mid sl3b vssa sg13_lv_nmos w=1u l=0.13u
xsl3b sl3b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4a l4_mid l3 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4a l4_mid l3 sl4a vssa sg13_lv_nmos w=1u l=0.13u
xsl4a sl4a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4b l4 l4_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4b l4 l4_mid sl4b vssa sg13_lv_nmos w=1u l=0.13u
xsl4b sl4b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl5a l5_mid l4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl5a l5_mid l4 sl5a vssa sg13_lv_nmos w=1u l=0.13u
xsl5a sl5a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl5b l5 l5_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl5b l5 l5_mid sl5b vssa sg13_lv_nmos w=1u l=0.13u
xsl5b sl5b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl6a l6_mid l5 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl6a l6_mid l5 sl6a vssa sg13_lv_nmos w=1u l=0.13u
xsl6a sl6a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl6b l6 l6_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl6b l6 l6_mid sl6b vssa sg13_lv_nmos w=1u l=0.13u
xsl6b sl6b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl7a l7_mid l6 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl7a l7_mid l6 sl7a vssa sg13_lv_nmos w=1u l=0.13u
xsl7a sl7a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl7b l7 l7_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl7b l7 l7_mid sl7b vssa sg13_lv_nmos w=1u l=0.13u
xsl7b sl7b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl8a l8_mid l7 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl8a l8_mid l7 sl8a vssa sg13_lv_nmos w=1u l=0.13u
xsl8a sl8a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl8b l8 l8_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl8b l8 l8_mid sl8b vssa sg13_lv_nmos w=1u l=0.13u
xsl8b sl8b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl9a l9_mid l8 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl9a l9_mid l8 sl9a vssa sg13_lv_nmos w=1u l=0.13u
xsl9a sl9a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl9b l9 l9_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl9b l9 l9_mid sl9b vssa sg13_lv_nmos w=1u l=0.13u
xsl9b sl9b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl10a l10_mid l9 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl10a l10_mid l9 sl10a vssa sg13_lv_nmos w=1u l=0.13u
xsl10a sl10a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl10b l10 l10_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl10b l10 l10_mid sl10b vssa sg13_lv_nmos w=1u l=0.13u
xsl10b sl10b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl11a l11_mid l10 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl11a l11_mid l10 sl11a vssa sg13_lv_nmos w=1u l=0.13u
xsl11a sl11a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl11b l11 l11_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl11b l11 l11_mid sl11b vssa sg13_lv_nmos w=1u l=0.13u
xsl11b sl11b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl12a l12_mid l11 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl12a l12_mid l11 sl12a vssa sg13_lv_nmos w=1u l=0.13u
xsl12a sl12a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl12b l12 l12_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl12b l12 l12_mid sl12b vssa sg13_lv_nmos w=1u l=0.13u
xsl12b sl12b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl13a l13_mid l12 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl13a l13_mid l12 sl13a vssa sg13_lv_nmos w=1u l=0.13u
xsl13a sl13a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl13b l13 l13_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl13b l13 l13_mid sl13b vssa sg13_lv_nmos w=1u l=0.13u
xsl13b sl13b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl14a l14_mid l13 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl14a l14_mid l13 sl14a vssa sg13_lv_nmos w=1u l=0.13u
xsl14a sl14a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl14b l14 l14_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl14b l14 l14_mid sl14b vssa sg13_lv_nmos w=1u l=0.13u
xsl14b sl14b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl15a l15_mid l14 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl15a l15_mid l14 sl15a vssa sg13_lv_nmos w=1u l=0.13u
xsl15a sl15a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl15b l15 l15_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl15b l15 l15_mid sl15b vssa sg13_lv_nmos w=1u l=0.13u
xsl15b sl15b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl16a l16_mid l15 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl16a l16_mid l15 sl16a vssa sg13_lv_nmos w=1u l=0.13u
xsl16a sl16a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl16b l16 l16_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl16b l16 l16_mid sl16b vssa sg13_lv_nmos w=1u l=0.13u
xsl16b sl16b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl17a l17_mid l16 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl17a l17_mid l16 sl17a vssa sg13_lv_nmos w=1u l=0.13u
xsl17a sl17a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl17b l17 l17_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl17b l17 l17_mid sl17b vssa sg13_lv_nmos w=1u l=0.13u
xsl17b sl17b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl18a l18_mid l17 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl18a l18_mid l17 sl18a vssa sg13_lv_nmos w=1u l=0.13u
xsl18a sl18a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl18b l18 l18_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl18b l18 l18_mid sl18b vssa sg13_lv_nmos w=1u l=0.13u
xsl18b sl18b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl19a l19_mid l18 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl19a l19_mid l18 sl19a vssa sg13_lv_nmos w=1u l=0.13u
xsl19a sl19a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl19b l19 l19_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl19b l19 l19_mid sl19b vssa sg13_lv_nmos w=1u l=0.13u
xsl19b sl19b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl20a l20_mid l19 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl20a l20_mid l19 sl20a vssa sg13_lv_nmos w=1u l=0.13u
xsl20a sl20a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl20b l20 l20_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl20b l20 l20_mid sl20b vssa sg13_lv_nmos w=1u l=0.13u
xsl20b sl20b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl21a l21_mid l20 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl21a l21_mid l20 sl21a vssa sg13_lv_nmos w=1u l=0.13u
xsl21a sl21a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl21b l21 l21_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl21b l21 l21_mid sl21b vssa sg13_lv_nmos w=1u l=0.13u
xsl21b sl21b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl22a l22_mid l21 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl22a l22_mid l21 sl22a vssa sg13_lv_nmos w=1u l=0.13u
xsl22a sl22a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl22b l22 l22_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl22b l22 l22_mid sl22b vssa sg13_lv_nmos w=1u l=0.13u
xsl22b sl22b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl23a l23_mid l22 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl23a l23_mid l22 sl23a vssa sg13_lv_nmos w=1u l=0.13u
xsl23a sl23a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl23b l23 l23_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl23b l23 l23_mid sl23b vssa sg13_lv_nmos w=1u l=0.13u
xsl23b sl23b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl24a l24_mid l23 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl24a l24_mid l23 sl24a vssa sg13_lv_nmos w=1u l=0.13u
xsl24a sl24a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl24b l24 l24_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl24b l24 l24_mid sl24b vssa sg13_lv_nmos w=1u l=0.13u
xsl24b sl24b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl25a l25_mid l24 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl25a l25_mid l24 sl25a vssa sg13_lv_nmos w=1u l=0.13u
xsl25a sl25a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl25b l25 l25_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl25b l25 l25_mid sl25b vssa sg13_lv_nmos w=1u l=0.13u
xsl25b sl25b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl26a l26_mid l25 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl26a l26_mid l25 sl26a vssa sg13_lv_nmos w=1u l=0.13u
xsl26a sl26a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl26b l26 l26_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl26b l26 l26_mid sl26b vssa sg13_lv_nmos w=1u l=0.13u
xsl26b sl26b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl27a l27_mid l26 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl27a l27_mid l26 sl27a vssa sg13_lv_nmos w=1u l=0.13u
xsl27a sl27a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl27b l27 l27_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl27b l27 l27_mid sl27b vssa sg13_lv_nmos w=1u l=0.13u
xsl27b sl27b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl28a l28_mid l27 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl28a l28_mid l27 sl28a vssa sg13_lv_nmos w=1u l=0.13u
xsl28a sl28a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl28b l28 l28_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl28b l28 l28_mid sl28b vssa sg13_lv_nmos w=1u l=0.13u
xsl28b sl28b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl29a l29_mid l28 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl29a l29_mid l28 sl29a vssa sg13_lv_nmos w=1u l=0.13u
xsl29a sl29a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl29b l29 l29_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl29b l29 l29_mid sl29b vssa sg13_lv_nmos w=1u l=0.13u
xsl29b sl29b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl30a l30_mid l29 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl30a l30_mid l29 sl30a vssa sg13_lv_nmos w=1u l=0.13u
xsl30a sl30a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl30b l30 l30_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl30b l30 l30_mid sl30b vssa sg13_lv_nmos w=1u l=0.13u
xsl30b sl30b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl31a l31_mid l30 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl31a l31_mid l30 sl31a vssa sg13_lv_nmos w=1u l=0.13u
xsl31a sl31a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl31b l31 l31_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl31b l31 l31_mid sl31b vssa sg13_lv_nmos w=1u l=0.13u
xsl31b sl31b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl32a l32_mid l31 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl32a l32_mid l31 sl32a vssa sg13_lv_nmos w=1u l=0.13u
xsl32a sl32a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl32b l32 l32_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl32b l32 l32_mid sl32b vssa sg13_lv_nmos w=1u l=0.13u
xsl32b sl32b vbn vssa vssa sg13_lv_nmos w=1u l=1u

* OUTPUT MUX
* Every code passes mux4, mux4 and mux2, so the mux delay is common to all taps.
xsm0 smux0 l1 l2 l3 l4 sel0 sel1 vdda vssa sg13g2_mux4_1
xsm1 smux1 l5 l6 l7 l8 sel0 sel1 vdda vssa sg13g2_mux4_1
xsm2 smux2 l9 l10 l11 l12 sel0 sel1 vdda vssa sg13g2_mux4_1
xsm3 smux3 l13 l14 l15 l16 sel0 sel1 vdda vssa sg13g2_mux4_1
xsm4 smux4 l17 l18 l19 l20 sel0 sel1 vdda vssa sg13g2_mux4_1
xsm5 smux5 l21 l22 l23 l24 sel0 sel1 vdda vssa sg13g2_mux4_1
xsm6 smux6 l25 l26 l27 l28 sel0 sel1 vdda vssa sg13g2_mux4_1
xsm7 smux7 l29 l30 l31 l32 sel0 sel1 vdda vssa sg13g2_mux4_1
xsn0 snux0 smux0 smux1 smux2 smux3 sel2 sel3 vdda vssa sg13g2_mux4_1
xsn1 snux1 smux4 smux5 smux6 smux7 sel2 sel3 vdda vssa sg13g2_mux4_1
xso out snux0 snux1 sel4 vdda vssa sg13g2_mux2_2
csm0 smux0 vssa 5f ; estimated wire load
csm1 smux1 vssa 5f ; estimated wire load
csm2 smux2 vssa 5f ; estimated wire load
csm3 smux3 vssa 5f ; estimated wire load
csm4 smux4 vssa 5f ; estimated wire load
csm5 smux5 vssa 5f ; estimated wire load
csm6 smux6 vssa 5f ; estimated wire load
csm7 smux7 vssa 5f ; estimated wire load
csn0 snux0 vssa 10f ; estimated wire load
csn1 snux1 vssa 10f ; estimated wire load
.ends delay_line
