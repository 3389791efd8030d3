* Written by tools/make_delay_line.py: edit the generator, not this file
.subckt delay_line vdda vssa in base0 base1 base2 sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 idl out

* BIAS
xdac vdda vssa idl trim0 trim1 trim2 trim3 vbn delay_dac
cvbn vbn vssa 30f ; estimated wire load

* INPUT
xbin d0 in vdda vssa sg13g2_buf_1

* PRE-DELAY
* Every inverter is starved on its NMOS side only, so each edge of the strobe sees one
* starved stage per tap and the strobe keeps its width along the line. The 2u/1u inverter
* loads its neighbour enough for a 1 ns tap near trim 6 at tt, and the 1u/1u starving device
* mirrors vbn. A coarse tap is the same tap with every inverter wider and the same starving
* device, so it follows the trim and the corner as the line does, and it switches once where
* four or five fine taps would switch four or five times. The base stages take up what is
* left of the 20 ns ahead of s0.
xppt1a pt1_mid d0 vdda vdda sg13_lv_pmos w=11.0u l=0.13u
xnpt1a pt1_mid d0 spt1a vssa sg13_lv_nmos w=5.5u l=0.13u
xspt1a spt1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xppt1b pt1 pt1_mid vdda vdda sg13_lv_pmos w=11.0u l=0.13u
xnpt1b pt1 pt1_mid spt1b vssa sg13_lv_nmos w=5.5u l=0.13u
xspt1b spt1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xppt2a pt2_mid pt1 vdda vdda sg13_lv_pmos w=11.0u l=0.13u
xnpt2a pt2_mid pt1 spt2a vssa sg13_lv_nmos w=5.5u l=0.13u
xspt2a spt2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xppt2b pt2 pt2_mid vdda vdda sg13_lv_pmos w=11.0u l=0.13u
xnpt2b pt2 pt2_mid spt2b vssa sg13_lv_nmos w=5.5u l=0.13u
xspt2b spt2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xppt3a pt3_mid pt2 vdda vdda sg13_lv_pmos w=11.0u l=0.13u
xnpt3a pt3_mid pt2 spt3a vssa sg13_lv_nmos w=5.5u l=0.13u
xspt3a spt3a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xppt3b pt3 pt3_mid vdda vdda sg13_lv_pmos w=11.0u l=0.13u
xnpt3b pt3 pt3_mid spt3b vssa sg13_lv_nmos w=5.5u l=0.13u
xspt3b spt3b vbn vssa vssa sg13_lv_nmos w=1u l=1u
* The last coarse tap drives a dummy coarse inverter, so it sees the load of the first two.
xlpn pload pt3 vssa vssa sg13_lv_nmos w=5.5u l=0.13u
xlpp pload pt3 vdda vdda sg13_lv_pmos w=11.0u l=0.13u

* BASE STAGES
* Stage k adds 2^k taps when its bit is set. The strobe takes one of two NAND paths that
* differ only by the chain, so the gate delay is common to both settings of the bit. The
* unused path is held, so its chain stays quiet and draws no switching current.
xib0 base0_b base0 vdda vssa sg13g2_inv_1
xgb0d b0_d base0 pt3 vdda vssa sg13g2_nand2_1
xgb0p b0_p base0_b pt3 vdda vssa sg13g2_nand2_1
xpb0t1a b0t1_mid b0_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb0t1a b0t1_mid b0_d sb0t1a vssa sg13_lv_nmos w=1u l=0.13u
xsb0t1a sb0t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb0t1b b0t1 b0t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb0t1b b0t1 b0t1_mid sb0t1b vssa sg13_lv_nmos w=1u l=0.13u
xsb0t1b sb0t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgb0o bo0 b0t1 b0_p vdda vssa sg13g2_nand2_1
cb0 bo0 vssa 3f ; estimated wire load
xib1 base1_b base1 vdda vssa sg13g2_inv_1
xgb1d b1_d base1 bo0 vdda vssa sg13g2_nand2_1
xgb1p b1_p base1_b bo0 vdda vssa sg13g2_nand2_1
xpb1t1a b1t1_mid b1_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb1t1a b1t1_mid b1_d sb1t1a vssa sg13_lv_nmos w=1u l=0.13u
xsb1t1a sb1t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb1t1b b1t1 b1t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb1t1b b1t1 b1t1_mid sb1t1b vssa sg13_lv_nmos w=1u l=0.13u
xsb1t1b sb1t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb1t2a b1t2_mid b1t1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb1t2a b1t2_mid b1t1 sb1t2a vssa sg13_lv_nmos w=1u l=0.13u
xsb1t2a sb1t2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb1t2b b1t2 b1t2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb1t2b b1t2 b1t2_mid sb1t2b vssa sg13_lv_nmos w=1u l=0.13u
xsb1t2b sb1t2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgb1o bo1 b1t2 b1_p vdda vssa sg13g2_nand2_1
cb1 bo1 vssa 3f ; estimated wire load
xib2 base2_b base2 vdda vssa sg13g2_inv_1
xgb2d b2_d base2 bo1 vdda vssa sg13g2_nand2_1
xgb2p b2_p base2_b bo1 vdda vssa sg13g2_nand2_1
xpb2t1a b2t1_mid b2_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t1a b2t1_mid b2_d sb2t1a vssa sg13_lv_nmos w=1u l=0.13u
xsb2t1a sb2t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb2t1b b2t1 b2t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t1b b2t1 b2t1_mid sb2t1b vssa sg13_lv_nmos w=1u l=0.13u
xsb2t1b sb2t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb2t2a b2t2_mid b2t1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t2a b2t2_mid b2t1 sb2t2a vssa sg13_lv_nmos w=1u l=0.13u
xsb2t2a sb2t2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb2t2b b2t2 b2t2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t2b b2t2 b2t2_mid sb2t2b vssa sg13_lv_nmos w=1u l=0.13u
xsb2t2b sb2t2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb2t3a b2t3_mid b2t2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t3a b2t3_mid b2t2 sb2t3a vssa sg13_lv_nmos w=1u l=0.13u
xsb2t3a sb2t3a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb2t3b b2t3 b2t3_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t3b b2t3 b2t3_mid sb2t3b vssa sg13_lv_nmos w=1u l=0.13u
xsb2t3b sb2t3b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb2t4a b2t4_mid b2t3 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t4a b2t4_mid b2t3 sb2t4a vssa sg13_lv_nmos w=1u l=0.13u
xsb2t4a sb2t4a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpb2t4b b2t4 b2t4_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnb2t4b b2t4 b2t4_mid sb2t4b vssa sg13_lv_nmos w=1u l=0.13u
xsb2t4b sb2t4b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgb2o bo2 b2t4 b2_p vdda vssa sg13g2_nand2_1
cb2 bo2 vssa 3f ; estimated wire load

* LINE STAGES
* Every code passes the same eight stages, so the gate delay is common to all codes.
xil0 sel0_b sel0 vdda vssa sg13g2_inv_1
xgl0d l0_d sel0 bo2 vdda vssa sg13g2_nand2_1
xgl0p l0_p sel0_b bo2 vdda vssa sg13g2_nand2_1
xpl0t1a l0t1_mid l0_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl0t1a l0t1_mid l0_d sl0t1a vssa sg13_lv_nmos w=1u l=0.13u
xsl0t1a sl0t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl0t1b l0t1 l0t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl0t1b l0t1 l0t1_mid sl0t1b vssa sg13_lv_nmos w=1u l=0.13u
xsl0t1b sl0t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgl0o lo0 l0t1 l0_p vdda vssa sg13g2_nand2_1
cl0 lo0 vssa 3f ; estimated wire load
xil1 sel1_b sel1 vdda vssa sg13g2_inv_1
xgl1d l1_d sel1 lo0 vdda vssa sg13g2_nand2_1
xgl1p l1_p sel1_b lo0 vdda vssa sg13g2_nand2_1
xpl1t1a l1t1_mid l1_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl1t1a l1t1_mid l1_d sl1t1a vssa sg13_lv_nmos w=1u l=0.13u
xsl1t1a sl1t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl1t1b l1t1 l1t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl1t1b l1t1 l1t1_mid sl1t1b vssa sg13_lv_nmos w=1u l=0.13u
xsl1t1b sl1t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl1t2a l1t2_mid l1t1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl1t2a l1t2_mid l1t1 sl1t2a vssa sg13_lv_nmos w=1u l=0.13u
xsl1t2a sl1t2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl1t2b l1t2 l1t2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl1t2b l1t2 l1t2_mid sl1t2b vssa sg13_lv_nmos w=1u l=0.13u
xsl1t2b sl1t2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgl1o lo1 l1t2 l1_p vdda vssa sg13g2_nand2_1
cl1 lo1 vssa 3f ; estimated wire load
xil2 sel2_b sel2 vdda vssa sg13g2_inv_1
xgl2d l2_d sel2 lo1 vdda vssa sg13g2_nand2_1
xgl2p l2_p sel2_b lo1 vdda vssa sg13g2_nand2_1
xpl2t1a l2t1_mid l2_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t1a l2t1_mid l2_d sl2t1a vssa sg13_lv_nmos w=1u l=0.13u
xsl2t1a sl2t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2t1b l2t1 l2t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t1b l2t1 l2t1_mid sl2t1b vssa sg13_lv_nmos w=1u l=0.13u
xsl2t1b sl2t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2t2a l2t2_mid l2t1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t2a l2t2_mid l2t1 sl2t2a vssa sg13_lv_nmos w=1u l=0.13u
xsl2t2a sl2t2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2t2b l2t2 l2t2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t2b l2t2 l2t2_mid sl2t2b vssa sg13_lv_nmos w=1u l=0.13u
xsl2t2b sl2t2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2t3a l2t3_mid l2t2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t3a l2t3_mid l2t2 sl2t3a vssa sg13_lv_nmos w=1u l=0.13u
xsl2t3a sl2t3a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2t3b l2t3 l2t3_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t3b l2t3 l2t3_mid sl2t3b vssa sg13_lv_nmos w=1u l=0.13u
xsl2t3b sl2t3b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2t4a l2t4_mid l2t3 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t4a l2t4_mid l2t3 sl2t4a vssa sg13_lv_nmos w=1u l=0.13u
xsl2t4a sl2t4a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl2t4b l2t4 l2t4_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl2t4b l2t4 l2t4_mid sl2t4b vssa sg13_lv_nmos w=1u l=0.13u
xsl2t4b sl2t4b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgl2o lo2 l2t4 l2_p vdda vssa sg13g2_nand2_1
cl2 lo2 vssa 3f ; estimated wire load
xil3 sel3_b sel3 vdda vssa sg13g2_inv_1
xgl3d l3_d sel3 lo2 vdda vssa sg13g2_nand2_1
xgl3p l3_p sel3_b lo2 vdda vssa sg13g2_nand2_1
xpl3t1a l3t1_mid l3_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t1a l3t1_mid l3_d sl3t1a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t1a sl3t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t1b l3t1 l3t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t1b l3t1 l3t1_mid sl3t1b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t1b sl3t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t2a l3t2_mid l3t1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t2a l3t2_mid l3t1 sl3t2a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t2a sl3t2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t2b l3t2 l3t2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t2b l3t2 l3t2_mid sl3t2b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t2b sl3t2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t3a l3t3_mid l3t2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t3a l3t3_mid l3t2 sl3t3a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t3a sl3t3a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t3b l3t3 l3t3_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t3b l3t3 l3t3_mid sl3t3b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t3b sl3t3b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t4a l3t4_mid l3t3 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t4a l3t4_mid l3t3 sl3t4a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t4a sl3t4a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t4b l3t4 l3t4_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t4b l3t4 l3t4_mid sl3t4b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t4b sl3t4b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t5a l3t5_mid l3t4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t5a l3t5_mid l3t4 sl3t5a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t5a sl3t5a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t5b l3t5 l3t5_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t5b l3t5 l3t5_mid sl3t5b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t5b sl3t5b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t6a l3t6_mid l3t5 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t6a l3t6_mid l3t5 sl3t6a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t6a sl3t6a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t6b l3t6 l3t6_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t6b l3t6 l3t6_mid sl3t6b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t6b sl3t6b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t7a l3t7_mid l3t6 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t7a l3t7_mid l3t6 sl3t7a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t7a sl3t7a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t7b l3t7 l3t7_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t7b l3t7 l3t7_mid sl3t7b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t7b sl3t7b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t8a l3t8_mid l3t7 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t8a l3t8_mid l3t7 sl3t8a vssa sg13_lv_nmos w=1u l=0.13u
xsl3t8a sl3t8a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl3t8b l3t8 l3t8_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl3t8b l3t8 l3t8_mid sl3t8b vssa sg13_lv_nmos w=1u l=0.13u
xsl3t8b sl3t8b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgl3o lo3 l3t8 l3_p vdda vssa sg13g2_nand2_1
cl3 lo3 vssa 3f ; estimated wire load
xil4 sel4_b sel4 vdda vssa sg13g2_inv_1
xgl4d l4_d sel4 lo3 vdda vssa sg13g2_nand2_1
xgl4p l4_p sel4_b lo3 vdda vssa sg13g2_nand2_1
xpl4t1a l4t1_mid l4_d vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t1a l4t1_mid l4_d sl4t1a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t1a sl4t1a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t1b l4t1 l4t1_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t1b l4t1 l4t1_mid sl4t1b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t1b sl4t1b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t2a l4t2_mid l4t1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t2a l4t2_mid l4t1 sl4t2a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t2a sl4t2a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t2b l4t2 l4t2_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t2b l4t2 l4t2_mid sl4t2b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t2b sl4t2b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t3a l4t3_mid l4t2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t3a l4t3_mid l4t2 sl4t3a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t3a sl4t3a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t3b l4t3 l4t3_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t3b l4t3 l4t3_mid sl4t3b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t3b sl4t3b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t4a l4t4_mid l4t3 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t4a l4t4_mid l4t3 sl4t4a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t4a sl4t4a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t4b l4t4 l4t4_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t4b l4t4 l4t4_mid sl4t4b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t4b sl4t4b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t5a l4t5_mid l4t4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t5a l4t5_mid l4t4 sl4t5a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t5a sl4t5a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t5b l4t5 l4t5_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t5b l4t5 l4t5_mid sl4t5b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t5b sl4t5b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t6a l4t6_mid l4t5 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t6a l4t6_mid l4t5 sl4t6a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t6a sl4t6a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t6b l4t6 l4t6_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t6b l4t6 l4t6_mid sl4t6b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t6b sl4t6b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t7a l4t7_mid l4t6 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t7a l4t7_mid l4t6 sl4t7a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t7a sl4t7a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t7b l4t7 l4t7_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t7b l4t7 l4t7_mid sl4t7b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t7b sl4t7b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t8a l4t8_mid l4t7 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t8a l4t8_mid l4t7 sl4t8a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t8a sl4t8a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t8b l4t8 l4t8_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t8b l4t8 l4t8_mid sl4t8b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t8b sl4t8b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t9a l4t9_mid l4t8 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t9a l4t9_mid l4t8 sl4t9a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t9a sl4t9a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t9b l4t9 l4t9_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t9b l4t9 l4t9_mid sl4t9b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t9b sl4t9b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t10a l4t10_mid l4t9 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t10a l4t10_mid l4t9 sl4t10a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t10a sl4t10a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t10b l4t10 l4t10_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t10b l4t10 l4t10_mid sl4t10b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t10b sl4t10b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t11a l4t11_mid l4t10 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t11a l4t11_mid l4t10 sl4t11a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t11a sl4t11a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t11b l4t11 l4t11_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t11b l4t11 l4t11_mid sl4t11b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t11b sl4t11b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t12a l4t12_mid l4t11 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t12a l4t12_mid l4t11 sl4t12a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t12a sl4t12a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t12b l4t12 l4t12_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t12b l4t12 l4t12_mid sl4t12b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t12b sl4t12b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t13a l4t13_mid l4t12 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t13a l4t13_mid l4t12 sl4t13a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t13a sl4t13a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t13b l4t13 l4t13_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t13b l4t13 l4t13_mid sl4t13b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t13b sl4t13b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t14a l4t14_mid l4t13 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t14a l4t14_mid l4t13 sl4t14a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t14a sl4t14a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t14b l4t14 l4t14_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t14b l4t14 l4t14_mid sl4t14b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t14b sl4t14b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t15a l4t15_mid l4t14 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t15a l4t15_mid l4t14 sl4t15a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t15a sl4t15a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t15b l4t15 l4t15_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t15b l4t15 l4t15_mid sl4t15b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t15b sl4t15b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t16a l4t16_mid l4t15 vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t16a l4t16_mid l4t15 sl4t16a vssa sg13_lv_nmos w=1u l=0.13u
xsl4t16a sl4t16a vbn vssa vssa sg13_lv_nmos w=1u l=1u
xpl4t16b l4t16 l4t16_mid vdda vdda sg13_lv_pmos w=2u l=0.13u
xnl4t16b l4t16 l4t16_mid sl4t16b vssa sg13_lv_nmos w=1u l=0.13u
xsl4t16b sl4t16b vbn vssa vssa sg13_lv_nmos w=1u l=1u
xgl4o out l4t16 l4_p vdda vssa sg13g2_nand2_1
cl4 out vssa 3f ; estimated wire load
.ends delay_line
