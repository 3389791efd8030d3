#!/usr/bin/env python3
"""Writes spice/delay_line.spice (the tap chains are too long to keep by hand)."""
import sys

PRE_TAPS = int(sys.argv[1]) if len(sys.argv) > 1 else 15
BASE_BITS = 3
LINE_BITS = 5

out = []
w = out.append

w(f"* Written by tools/make_delay_line.py {PRE_TAPS}: edit the generator, not this file")
w(".subckt delay_line vdda vssa in base0 base1 base2 sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 idl out")
w("")
w("* BIAS")
w("xdac vdda vssa idl trim0 trim1 trim2 trim3 vbn delay_dac")
w("cvbn vbn vssa 30f ; estimated wire load")
w("")


def cell(name, node_in, node_out):
    w(f"xp{name} {node_out} {node_in} vdda vdda sg13_lv_pmos w=2u l=0.13u")
    w(f"xn{name} {node_out} {node_in} s{name} vssa sg13_lv_nmos w=1u l=0.13u")
    w(f"xs{name} s{name} vbn vssa vssa sg13_lv_nmos w=1u l=1u")


def tap(name, node_in, node_out):
    cell(f"{name}a", node_in, f"{name}_mid")
    cell(f"{name}b", f"{name}_mid", node_out)


def chain(name, node_in, taps):
    node = node_in
    for t in range(1, taps + 1):
        tap(f"{name}t{t}", node, f"{name}t{t}")
        node = f"{name}t{t}"
    return node


def stage(name, node_in, bit, taps, node_out):
    w(f"xi{name} {bit}_b {bit} vdda vssa sg13g2_inv_1")
    w(f"xg{name}d {name}_d {node_in} {bit} vdda vssa sg13g2_nand2_1")
    w(f"xg{name}p {name}_p {node_in} {bit}_b vdda vssa sg13g2_nand2_1")
    end = chain(name, f"{name}_d", taps)
    w(f"xg{name}o {node_out} {end} {name}_p vdda vssa sg13g2_nand2_1")
    w(f"c{name} {node_out} vssa 3f ; estimated wire load")


w("* INPUT")
w("xbin d0 in vdda vssa sg13g2_buf_1")
w("")
w("* PRE-DELAY")
w("* Every inverter is starved on its NMOS side only, so each edge of the strobe sees one")
w("* starved stage per tap and the strobe keeps its width along the line. The 2u/1u inverter")
w("* loads its neighbour enough for a 1 ns tap near trim 5 at tt, and the 1u/1u starving device")
w("* mirrors vbn. The pre-delay uses the same taps as the line, so it follows the trim and the")
w("* corner, and the base stages take up what is left of the 20 ns ahead of s0.")
node = chain("p", "d0", PRE_TAPS)
w("")

w("* BASE STAGES")
w("* Stage k adds 2^k taps when its bit is set. The strobe takes one of two NAND paths that")
w("* differ only by the chain, so the gate delay is common to both settings of the bit. The")
w("* unused path is held, so its chain stays quiet and draws no switching current.")
for bit in range(BASE_BITS):
    stage(f"b{bit}", node, f"base{bit}", 1 << bit, f"bo{bit}")
    node = f"bo{bit}"
w("")

w("* LINE STAGES")
w("* Every code passes the same eight stages, so the gate delay is common to all codes.")
for bit in range(LINE_BITS):
    name = "out" if bit == LINE_BITS - 1 else f"lo{bit}"
    stage(f"l{bit}", node, f"sel{bit}", 1 << bit, name)
    node = name
w(".ends delay_line")

open(sys.argv[2] if len(sys.argv) > 2 else "spice/delay_line.spice", "w").write("\n".join(out) + "\n")
