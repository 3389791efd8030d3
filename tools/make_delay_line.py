#!/usr/bin/env python3
"""Writes spice/delay_line.spice (the tap chains are too long to keep by hand)."""
import sys

PRE_TAPS = 3       # coarse taps
PRE_SCALE = 5.5    # coarse inverter width over the fine one
BASE_BITS = 3
LINE_BITS = 5

out = []
w = out.append

w("* Written by tools/make_delay_line.py: edit the generator, not this file")
w(".subckt delay_line vdda vssa in base0 base1 base2 sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 idl out")
w("")
w("* BIAS")
w("xdac vdda vssa idl trim0 trim1 trim2 trim3 vbn delay_dac")
w("cvbn vbn vssa 30f ; estimated wire load")
w("")


def cell(name, node_in, node_out, scale=1):
    w(f"xp{name} {node_out} {node_in} vdda vdda sg13_lv_pmos w={2 * scale}u l=0.13u")
    w(f"xn{name} {node_out} {node_in} s{name} vssa sg13_lv_nmos w={scale}u l=0.13u")
    w(f"xs{name} s{name} vbn vssa vssa sg13_lv_nmos w=1u l=1u")


def tap(name, node_in, node_out, scale=1):
    cell(f"{name}a", node_in, f"{name}_mid", scale)
    cell(f"{name}b", f"{name}_mid", node_out, scale)


def chain(name, node_in, taps, scale=1):
    node = node_in
    for t in range(1, taps + 1):
        tap(f"{name}t{t}", node, f"{name}t{t}", scale)
        node = f"{name}t{t}"
    return node


def stage(name, node_in, bit, taps, node_out):
    # The held input goes to the NAND's upper NMOS, so the stack node between the two NMOS
    # is discharged by the strobe and never left floating near vdda.
    w(f"xi{name} {bit}_b {bit} vdda vssa sg13g2_inv_1")
    w(f"xg{name}d {name}_d {bit} {node_in} vdda vssa sg13g2_nand2_1")
    w(f"xg{name}p {name}_p {bit}_b {node_in} vdda vssa sg13g2_nand2_1")
    end = chain(name, f"{name}_d", taps)
    w(f"xg{name}o {node_out} {end} {name}_p vdda vssa sg13g2_nand2_1")
    w(f"c{name} {node_out} vssa 3f ; estimated wire load")


w("* INPUT")
w("xbin d0 in vdda vssa sg13g2_buf_1")
w("")
w("* PRE-DELAY")
w("* Every inverter is starved on its NMOS side only, so each edge of the strobe sees one")
w("* starved stage per tap and the strobe keeps its width along the line. The 2u/1u inverter")
w("* loads its neighbour enough for a 1 ns tap near trim 6 at tt, and the 1u/1u starving device")
w("* mirrors vbn. A coarse tap is the same tap with every inverter wider and the same starving")
w("* device, so it follows the trim and the corner as the line does, and it switches once where")
w("* four or five fine taps would switch four or five times. The base stages take up what is")
w("* left of the 20 ns ahead of s0.")
node = chain("p", "d0", PRE_TAPS, PRE_SCALE)
w("* The last coarse tap drives a dummy coarse inverter, so it sees the load of the first two.")
w(f"xlpn pload {node} vssa vssa sg13_lv_nmos w={PRE_SCALE}u l=0.13u")
w(f"xlpp pload {node} vdda vdda sg13_lv_pmos w={2 * PRE_SCALE}u l=0.13u")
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

open(sys.argv[1] if len(sys.argv) > 1 else "spice/delay_line.spice", "w").write("\n".join(out) + "\n")
