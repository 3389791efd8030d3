#!/usr/bin/env python3
"""Writes spice/delay_line.spice (the tap chain is too long to keep by hand)."""
import sys

PRE_TAPS = int(sys.argv[1]) if len(sys.argv) > 1 else 16
BASE_TAPS = 8
LINE_TAPS = 32

out = []
w = out.append

w(f"* Written by tools/make_delay_line.py {PRE_TAPS}: edit the generator, not this file")
w(".subckt delay_line vdda vssa in base0 base1 base2 sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 idl out")
w("")
w("* BIAS AND TRIM DAC")
w("* The idl diode runs 10 uA as 24 units, so one unit is 0.42 uA; the DAC output is 14 + trim units.")
w("xmref idl idl vdda vdda sg13_lv_pmos w=1u l=2u m=24 ; reference diode")
w("xmfix vbn idl vdda vdda sg13_lv_pmos w=1u l=2u m=14 ; fixed 14 units")
for bit in range(4):
    units = 1 << bit
    w(f"xitrim{bit} trim{bit}_b trim{bit} vdda vssa sg13g2_inv_1")
    w(f"xmsw{bit} src{bit} trim{bit}_b vdda vdda sg13_lv_pmos w=1u l=0.13u ; trim switch")
    w(f"xmbit{bit} vbn idl src{bit} vdda sg13_lv_pmos w=1u l=2u m={units} ; {units} unit{'s' if units > 1 else ''}")
w("xmdiode vbn vbn vssa vssa sg13_lv_nmos w=1u l=1u m=2 ; cell current is half the DAC current")
w("cvbn vbn vssa 20f ; estimated wire load")
w("")

def cell(name, node_in, node_out):
    w(f"xp{name} {node_out} {node_in} vdda vdda sg13_lv_pmos w=2u l=0.13u")
    w(f"xn{name} {node_out} {node_in} s{name} vssa sg13_lv_nmos w=1u l=0.13u")
    w(f"xs{name} s{name} vbn vssa vssa sg13_lv_nmos w=1u l=1u")

def tap(name, node_in, node_out):
    cell(f"{name}a", node_in, f"{name}_mid")
    cell(f"{name}b", f"{name}_mid", node_out)

w("* INPUT")
w("xbin d0 in vdda vssa sg13g2_buf_1")
w("")
w("* PRE-DELAY AND BASE TAPS")
w("* Every inverter is starved on its NMOS side only, so each edge of the strobe sees one")
w("* starved stage per tap and the strobe keeps its width along the line.")
node = "d0"
for t in range(1, PRE_TAPS + BASE_TAPS):
    tap(f"d{t}", node, f"d{t}")
    node = f"d{t}"
w("")

w("* BASE MUX")
base = [f"d{PRE_TAPS + b - 1}" for b in range(BASE_TAPS)]  # code 0 sits PRE_TAPS + base taps from the input
w(f"xbm0 bmux0 {base[0]} {base[1]} {base[2]} {base[3]} base0 base1 vdda vssa sg13g2_mux4_1")
w(f"xbm1 bmux1 {base[4]} {base[5]} {base[6]} {base[7]} base0 base1 vdda vssa sg13g2_mux4_1")
w("xbm2 l0 bmux0 bmux1 base2 vdda vssa sg13g2_mux2_1")
w("cl0 l0 vssa 5f ; estimated wire load")
w("")

w("* TAPPED LINE")
node = "l0"
for t in range(1, LINE_TAPS + 1):
    tap(f"l{t}", node, f"l{t}")
    node = f"l{t}"
w("")

w("* OUTPUT MUX")
w("* Every code passes mux4, mux4 and mux2, so the mux delay is common to all taps.")
for g in range(8):
    ins = " ".join(f"l{4 * g + i + 1}" for i in range(4))
    w(f"xsm{g} smux{g} {ins} sel0 sel1 vdda vssa sg13g2_mux4_1")
for g in range(2):
    ins = " ".join(f"smux{4 * g + i}" for i in range(4))
    w(f"xsn{g} snux{g} {ins} sel2 sel3 vdda vssa sg13g2_mux4_1")
w("xso out snux0 snux1 sel4 vdda vssa sg13g2_mux2_2")
for g in range(8):
    w(f"csm{g} smux{g} vssa 5f ; estimated wire load")
w("csn0 snux0 vssa 10f ; estimated wire load")
w("csn1 snux1 vssa 10f ; estimated wire load")
w(".ends delay_line")

open(sys.argv[2] if len(sys.argv) > 2 else "spice/delay_line.spice", "w").write("\n".join(out) + "\n")
