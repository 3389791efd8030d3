import dataclasses
import os
import re
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spicetools import MeasureError, flatten, read_subcircuits, run_ngspice  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL = "integrator"
PORTS = ("vdda vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo "
         "vbp vbpc vbnc vbn outp outn").split()

# NETS THAT THE PROBES REACH
SUMMING = ("sump", "sumn")
CMFB = "xota_cmfb"
OUTPUT_GATES = {"outp": ("xota_gncp", "xota_gpcp"), "outn": ("xota_gncn", "xota_gpcn")}
BOOSTED = ("xota_gncp", "xota_gpcp")


# PROBED COPY

def probed(ports, elements):
    """The flat cell with its probe points brought out: (added ports, {added port: deck net}, elements).

    The OTA's output devices (the cascodes, found by their gates) leave the output nets for outp_ota and outn_ota,
    the gates on the CMFB node and on the first booster of each kind move to nets of their own, and the summing
    nodes and the CMFB node become ports. Every other element keeps its nodes and every element its parameters."""
    nets = {node for part in elements for node in part.nodes} | set(ports)
    needed = [*SUMMING, CMFB, *OUTPUT_GATES, *(gate for pair in OUTPUT_GATES.values() for gate in pair)]
    missing = [net for net in needed if net not in nets]
    if missing:
        raise MeasureError(f"the {CELL} netlist has no net {', '.join(missing)}")
    pieces = sorted(net for net in nets if any(net.startswith(name + "__") for name in needed))
    if pieces:
        raise MeasureError(f"the {CELL} netlist splits {pieces[0]} into wire pieces; the probes need it whole (parasitics = \"c\")")

    split = {"outp": "outp_ota", "outn": "outn_ota", CMFB: CMFB + "_gate", **{net: net + "_gate" for net in BOOSTED}}
    taken = [new for new in split.values() if new in nets]
    if taken:
        raise MeasureError(f"the {CELL} netlist already has a net {taken[0]}")

    moved = {new: [] for new in split.values()}
    result = []
    for part in elements:
        if not part.mos:
            result.append(part)
            continue
        nodes = list(part.nodes)
        drain, gate, source = part.nodes[:3]
        for output, gates in OUTPUT_GATES.items():
            if gate in gates:
                for index, node in ((0, drain), (2, source)):
                    if node == output:
                        nodes[index] = split[output]
                        moved[split[output]].append(part)
        if gate == CMFB or gate in BOOSTED:
            nodes[1] = split[gate]
            moved[split[gate]].append(part)
        result.append(dataclasses.replace(part, nodes=nodes))

    for output, new in (("outp", "outp_ota"), ("outn", "outn_ota")):
        if {part.mos for part in moved[new]} != {"n", "p"}:
            raise MeasureError(f"no NMOS and PMOS cascode with gates on {' and '.join(OUTPUT_GATES[output])} drives {output}")
    for old, new in split.items():
        if not moved[new]:
            raise MeasureError(f"no device of the {CELL} has its gate on {old}")
        if not any(old in part.nodes for part in result):
            raise MeasureError(f"nothing is left on {old} once its probe point is split off")

    deck = {"sump": "sump", "sumn": "sumn", CMFB: "cmfb", split[CMFB]: "cmfb_gate", "outp_ota": "otap", "outn_ota": "otan",
            "xota_gncp": "gncp", split["xota_gncp"]: "gncp_gate", "xota_gpcp": "gpcp", split["xota_gpcp"]: "gpcp_gate"}
    added = [net for net in deck if net not in ports]
    return added, deck, result


def probed_text(name, ports, added, elements):
    lines = [f"* {name} as supplied, flattened, with its probe points brought out by benches/ota.py",
             f".subckt {name}_probed {' '.join(ports + added)}", *(part.text() for part in elements), f".ends {name}_probed", ""]
    return "\n".join(lines)


# TRANSIENT

TRANSIENT = """nowtap ota: settled transient of the integrator with its comparator
.include {header}
.include {stdcells}
.include {netlist}

.param tcyc=160n tedge=150p tbase=2n
.param nrel=3 trel={{120n+nrel*tcyc}} nswing=4
.option rshunt=1e12

* SUPPLIES
vsup vdda_s 0 {{vdd}}
rsup vdda_s vdda 0.5
vss vssa 0 0
vdig vddd 0 {{vdd}}
vmbias vdda vdda_bias 0
vmint vdda vdda_int 0
vtrim vtrim 0 {{vdd}}

* BIAS AND ITS LOADS
iref vddd ibias 10u
xbias vdda_bias vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda vssa idl vtrim vssa vtrim vssa vbn_dl delay_dac
cw_vbn_dl vbn_dl vssa 50f

* INPUTS
* 310 mV about 0 V brings the output to 0.4 V in four transfers and leaves the summing nodes' common mode.
vtap tap_s 0 155m
rtap tap_s tap 50
vtapref tapref_s 0 -155m
rtapref tapref_s tapref 50
vrefp refp_s 0 {{0.5*vdd+0.2}}
rrefp refp_s refp 50
vrefn refn_s 0 {{0.5*vdd-0.2}}
rrefn refn_s refn 50
vcal cal 0 0

* PHASES
* Slot s0 starts at every multiple of tcyc. Track opens at s3 + 20 ns, phi1e falls at s0 + tbase, phi1 0.5 ns
* later and phi2 1 ns after that, until s2 + 20 ns. ck_eval runs from s2 + 20 ns to s3 + 20 ns and ck_cmp from s3
* to s3 + 20 ns.
vp1e p1e_s 0 pulse(0 {{vdd}} 140n {{tedge}} {{tedge}} {{20n+tbase}} {{tcyc}})
vp1eb p1eb_s 0 pulse({{vdd}} 0 140n {{tedge}} {{tedge}} {{20n+tbase}} {{tcyc}})
vp1 p1_s 0 pulse(0 {{vdd}} 140n {{tedge}} {{tedge}} {{20.5n+tbase}} {{tcyc}})
vp1b p1b_s 0 pulse({{vdd}} 0 140n {{tedge}} {{tedge}} {{20.5n+tbase}} {{tcyc}})
vp2 p2_s 0 pulse(0 {{vdd}} {{161.5n+tbase}} {{tedge}} {{tedge}} {{98.5n-tbase}} {{tcyc}})
vp2b p2b_s 0 pulse({{vdd}} 0 {{161.5n+tbase}} {{tedge}} {{tedge}} {{98.5n-tbase}} {{tcyc}})
vev ev_s 0 pulse(0 {{vdd}} 101n {{tedge}} {{tedge}} 38.5n {{tcyc}})
vref ref_s 0 pulse({{vdd}} 0 100.5n {{tedge}} {{tedge}} 40n {{tcyc}})
vcmp cmp_s 0 pulse(0 {{vdd}} 120n {{tedge}} {{tedge}} 20n {{tcyc}})
vrst rst_s 0 pwl(0 {{vdd}} {{trel}} {{vdd}} {{trel+tedge}} 0)
vrstb rstb_s 0 pwl(0 0 {{trel}} 0 {{trel+tedge}} {{vdd}})
xb1 phi1e p1e_s vddd vssa sg13g2_buf_2
xb2 phi1e_b p1eb_s vddd vssa sg13g2_buf_2
xb3 phi1 p1_s vddd vssa sg13g2_buf_2
xb4 phi1_b p1b_s vddd vssa sg13g2_buf_2
xb5 phi2 p2_s vddd vssa sg13g2_buf_2
xb6 phi2_b p2b_s vddd vssa sg13g2_buf_2
xb7 ck_eval ev_s vddd vssa sg13g2_buf_2
xb8 ck_ref ref_s vddd vssa sg13g2_buf_2
xb9 int_reset rst_s vddd vssa sg13g2_buf_2
xb10 int_reset_b rstb_s vddd vssa sg13g2_buf_2
xb11 ck_eval_b ck_eval vddd vssa sg13g2_inv_1
xb12 ck_ref_b ck_ref vddd vssa sg13g2_inv_1
xb13 ck_cmp cmp_s vddd vssa sg13g2_buf_2

* DEVICE UNDER TEST
xint vdda_int vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo
+ vbp vbpc vbnc vbn outp outn {cell}
xcmp vdda vssa outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator

.csparam trel={{trel}}
.csparam tcyc={{tcyc}}
.csparam nswing={{nswing}}
.save v(outp) v(outn) v({sump}) v({sumn}) v({cmfb}) i(vmint) i(vmbias)
.tran 0.5n {{trel+(nswing-1)*tcyc+200n}}

.control
run

* SNAPSHOTS
* Near zero before the first transfer, then at 0.4 V at the end of the fourth transfer and in its hold phase,
* 1 ns before the comparator fires.
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let t_z = trel + 38e-9
let t_x = trel + (nswing - 1) * tcyc + 139e-9
let t_h = trel + (nswing - 1) * tcyc + 158e-9
{snapshots}
let tsa = trel + 20e-9
let tsb = trel + (nswing - 1) * tcyc + 20e-9
meas tran idd_int avg i(vmint) from=$&tsa to=$&tsb
meas tran idd_bias avg i(vmbias) from=$&tsa to=$&tsb
rusage all
.endc
.end
"""
SNAPSHOT_NETS = {"out": "vdiff", "cm": "vcm", "outp": "v(outp)", "outn": "v(outn)"}
INSTANTS = ("z", "x", "h")


def transient_deck(header, netlist, paths):
    """The deck, with the summing nodes and the CMFB node probed by their paths in the cell as supplied."""
    inner = {"sump": f"xint.{paths['sump']}", "sumn": f"xint.{paths['sumn']}", "cmfb": f"xint.{paths[CMFB]}"}
    signals = {**SNAPSHOT_NETS, **{name: f"v({node})" for name, node in inner.items()}}
    snapshots = "\n".join(f"meas tran {name}_{instant} find {signal} at=$&t_{instant}"
                          for instant in INSTANTS for name, signal in signals.items())
    return TRANSIENT.format(header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS), cell=CELL,
                            snapshots=snapshots, **inner)


def transient_figures(log):
    names = [f"{name}_{instant}" for instant in INSTANTS for name in (*SNAPSHOT_NETS, "sump", "sumn", "cmfb")]
    names += ["idd_int", "idd_bias"]
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log)
        if len(found) != 1:
            raise MeasureError(f"the transient printed {len(found)} values of {name}")
        figures[name] = float(found[0])
    return figures


# AC

AC = """nowtap ota: loop gains of the probed integrator with its phases held
.include {header}
.include {stdcells}
.include {netlist}
.include {probed}
.csparam vdd_c={{vdd}}
.option rshunt=1e12

* SUPPLIES AND BIAS
vsup vdda 0 {{vdd}}
vss vssa 0 0
vdig vddd 0 {{vdd}}
iref vddd ibias 10u
xbias vdda vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda vssa idl vddd vssa vddd vssa vbn_dl delay_dac
cw_vbn_dl vbn_dl vssa 50f

* INPUTS
vtap tap 0 155m
vtapref tapref 0 -155m
vrefp refp 0 {{0.5*vdd+0.2}}
vrefn refn 0 {{0.5*vdd-0.2}}
vcal cal 0 0

* PHASES
* Track and reset off; the transfer state is set here and the control block moves to the hold state.
vphi1e phi1e 0 0
vphi1e_b phi1e_b 0 {{vdd}}
vphi1 phi1 0 0
vphi1_b phi1_b 0 {{vdd}}
vphi2 phi2 0 {{vdd}}
vphi2_b phi2_b 0 0
vrst int_reset 0 0
vrstb int_reset_b 0 {{vdd}}
vev ck_eval 0 0
vevb ck_eval_b 0 {{vdd}}
vref ck_ref 0 {{vdd}}
vrefb ck_ref_b 0 0

* DEVICE UNDER TEST
{instance}
xcmp vdda vssa outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b vssa q comparator

* PROBES
* A series source with its + side toward the loop and a shunt current into the driving side: outputs
* (differential and common mode), CMFB gate, and one booster of each kind.
vprbp outp otap dc 0 ac 0
iprbp 0 otap dc 0 ac 0
vprbn outn otan dc 0 ac 0
iprbn 0 otan dc 0 ac 0
vprbc cmfb_gate cmfb dc 0 ac 0
iprbc 0 cmfb dc 0 ac 0
vprbbn gncp_gate gncp dc 0 ac 0
iprbbn 0 gncp dc 0 ac 0
vprbbp gpcp_gate gpcp dc 0 ac 0
iprbbp 0 gpcp dc 0 ac 0

* SERVOS
* Inductors of 1e12 H hold the summing nodes, the outputs and the CMFB node at the values of the transient in the
* operating point and leave them free above a fraction of a hertz.
vtsp tsp 0 0 ac 0
vtsn tsn 0 0 ac 0
vtop top 0 0
vton ton 0 0
vtcf tcf 0 0
lsvp tsp sump 1e12
lsvn tsn sumn 1e12
lsvop top outp 1e12
lsvon ton outn 1e12
lsvc tcf cmfb 1e12

.control
set vdd_s = "$&vdd_c"
{runs}
rusage all
.endc
.end
"""
SWEEP = "ac dec 20 1 10g"
SERVOS = {"vtsp": "sump", "vtsn": "sumn", "vtop": "outp", "vton": "outn", "vtcf": "cmfb"}
HOLD_STATE = {"vphi2": "0", "vphi2_b": "$vdd_s", "vev": "$vdd_s", "vevb": "0", "vref": "0", "vrefb": "$vdd_s"}
GAIN_VECTORS = ("v(otap)", "v(otan)", "v(sump)", "v(sumn)")

# Each loop: the sources of its voltage run and of its current run (magnitude, phase), and the vectors they write.
LOOPS = {
    "dm": ({"vprbp": (0.5, 0), "vprbn": (0.5, 180)}, {"iprbp": (0.5, 0), "iprbn": (0.5, 180)},
           ("v(otap)", "v(otan)", "v(outp)", "v(outn)"), ("i(vprbp)", "i(vprbn)")),
    "cm": ({"vprbp": (0.5, 0), "vprbn": (0.5, 0)}, {"iprbp": (0.5, 0), "iprbn": (0.5, 0)},
           ("v(otap)", "v(otan)", "v(outp)", "v(outn)"), ("i(vprbp)", "i(vprbn)")),
    "cmfb": ({"vprbc": (1, 0)}, {"iprbc": (1, 0)}, ("v(cmfb)", "v(cmfb_gate)"), ("i(vprbc)",)),
    "bn": ({"vprbbn": (1, 0)}, {"iprbbn": (1, 0)}, ("v(gncp)", "v(gncp_gate)"), ("i(vprbbn)",)),
    "bp": ({"vprbbp": (1, 0)}, {"iprbbp": (1, 0)}, ("v(gpcp)", "v(gpcp_gate)"), ("i(vprbbp)",)),
}


def ac_instance(ports, added, deck):
    nets = [deck.get(port, port) for port in ports + added]
    lines, line = [], "xint"
    for net in nets:
        if len(line) + len(net) > 110:
            lines.append(line)
            line = "+"
        line += " " + net
    return "\n".join([*lines, f"{line} {CELL}_probed"])


def injection(sources, on):
    lines = []
    for source, (magnitude, phase) in sources.items():
        lines.append(f"alter @{source}[acmag] = {magnitude if on else 0}")
        if phase:
            lines.append(f"alter @{source}[acphase] = {phase if on else 0}")
    return lines


def state_lines(figures, instant, hold):
    lines = [f"alter {source} dc = {figures[f'{net}_{instant}']:.9g}" for source, net in SERVOS.items()]
    if hold:
        lines += [f"alter {source} dc = {value}" for source, value in HOLD_STATE.items()]
    return lines


def ac_runs(figures, loops=tuple(LOOPS), states=("xfer", "hold")):
    """Control lines of the AC runs, and {run: its vectors} in the order that wrdata writes them."""
    lines, files = [], {}
    gain = {"vtsp": (0.5, 0), "vtsn": (0.5, 180)}
    for instant in ("z", "x"):
        lines += [f"* GAIN, {'near zero' if instant == 'z' else '0.4 V'}, transfer state", *state_lines(figures, instant, False)]
        lines += [*injection(gain, True), SWEEP, f"wrdata gain_{instant}.txt {' '.join(GAIN_VECTORS)}", *injection(gain, False), ""]
        files[f"gain_{instant}"] = GAIN_VECTORS
    for state, instant, hold in (("xfer", "x", False), ("hold", "h", True)):
        if state not in states:
            continue
        lines.append(f"* LOOPS, 0.4 V, {state} state")
        if hold:
            # In the hold state both plates of the sampling and refresh capacitors and the comparator's top plates
            # float, and at ff the operating point failed with 1e12 Ohm of rshunt.
            lines.append("option rshunt = 1e9")
        lines += state_lines(figures, instant, hold)
        for loop in loops:
            voltage, current, voltages, currents = LOOPS[loop]
            for kind, sources, vectors in (("v", voltage, voltages), ("i", current, currents)):
                run = f"{loop}_{state}_{kind}"
                lines += [*injection(sources, True), SWEEP, f"wrdata {run}.txt {' '.join(vectors)}", *injection(sources, False)]
                files[run] = vectors
        lines.append("")
    return "\n".join(lines), files


def read_run(folder, run, vectors):
    """{vector: complex values} and the frequencies of one wrdata file (frequency, real, imaginary per vector)."""
    path = folder / f"{run}.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 3 * len(vectors) or len(data) < 2:
        raise MeasureError(f"{path} holds {data.shape[1]} columns and {len(data)} rows, not {len(vectors)} complex vectors")
    return data[:, 0], {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index, name in enumerate(vectors)}


# LOOP GAIN

def middlebrook(loop, voltage_run, current_run):
    """Loop gain from the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    v, i = voltage_run, current_run
    if loop == "dm":
        tv = -(v["v(otap)"] - v["v(otan)"]) / (v["v(outp)"] - v["v(outn)"])
        ti = ((0.5 + i["i(vprbp)"]) - (-0.5 + i["i(vprbn)"])) / -(i["i(vprbp)"] - i["i(vprbn)"])
    elif loop == "cm":
        tv = -(v["v(otap)"] + v["v(otan)"]) / (v["v(outp)"] + v["v(outn)"])
        ti = ((0.5 + i["i(vprbp)"]) + (0.5 + i["i(vprbn)"])) / -(i["i(vprbp)"] + i["i(vprbn)"])
    else:
        driving, loaded = LOOPS[loop][2]
        probe = LOOPS[loop][3][0]
        tv = -v[driving] / v[loaded]
        ti = (1 + i[probe]) / -i[probe]
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, loop_gain):
    """(phase margin in degrees, unity-gain frequency) at the first fall of |T| through 1 above 1 kHz, or None."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    for k in range(len(magnitude) - 1):
        if frequency[k] > 1e3 and magnitude[k] >= 1 > magnitude[k + 1]:
            x = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
            crossing = phase[k] + x * (phase[k + 1] - phase[k])
            crossing -= 360 * np.floor((crossing + 180) / 360)
            return 180 + crossing, frequency[k] * np.exp(x * np.log(frequency[k + 1] / frequency[k]))
    return None


def ac_figures(folder, files):
    figures, misses = {}, []
    for instant, name in (("z", "gain_zero_db"), ("x", "gain_swing_db")):
        _, run = read_run(folder, f"gain_{instant}", files[f"gain_{instant}"])
        gain = (run["v(otap)"] - run["v(otan)"]) / (run["v(sumn)"] - run["v(sump)"])
        figures[name] = 20 * np.log10(abs(gain[0]))
    figures["dc_gain_db"] = min(figures["gain_zero_db"], figures["gain_swing_db"])
    for state in ("xfer", "hold"):
        for loop in LOOPS:
            if f"{loop}_{state}_v" not in files:
                continue
            frequency, voltage = read_run(folder, f"{loop}_{state}_v", files[f"{loop}_{state}_v"])
            _, current = read_run(folder, f"{loop}_{state}_i", files[f"{loop}_{state}_i"])
            found = margin(frequency, middlebrook(loop, voltage, current))
            if found is None:
                misses.append(f"no crossover in the {loop} loop, {state} state")
                continue
            figures[f"pm_{loop}_{state}_deg"], figures[f"ugf_{loop}_{state}_mhz"] = found[0], found[1] / 1e6
    if not misses:
        figures["pm_deg"] = min(value for name, value in figures.items() if name.startswith("pm_"))
    return figures, misses


# RUN

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(folder, header, netlist, loops=tuple(LOOPS), states=("xfer", "hold"), extra=""):
    """Settled transient, then the AC runs asked for and any extra control lines after them in the AC deck:
    (transient figures, loop figures, misses, transient CPU s, AC CPU s)."""
    cells = read_subcircuits(Path(netlist).read_text())
    ports, elements, paths = flatten(cells, CELL)
    if ports != PORTS:
        raise MeasureError(f"the {CELL} ports are '{' '.join(ports)}', not '{' '.join(PORTS)}'")
    added, deck, elements = probed(ports, elements)
    (folder / f"{CELL}_probed.spice").write_text(probed_text(CELL, ports, added, elements))

    start = children_cpu()
    (folder / "transient.sp").write_text(transient_deck(header, netlist, paths))
    figures = transient_figures(run_ngspice(folder, "transient"))
    transient_cpu = children_cpu() - start

    runs, files = ac_runs(figures, loops, states)
    (folder / "ac.sp").write_text(AC.format(header=header, stdcells=os.path.expandvars(STDCELLS), netlist=netlist,
                                            probed=f"{CELL}_probed.spice", instance=ac_instance(ports, added, deck),
                                            runs=runs + extra))
    run_ngspice(folder, "ac")
    loop_figures, misses = ac_figures(folder, files)
    return figures, loop_figures, misses, transient_cpu, children_cpu() - start - transient_cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ota."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        figures, loops, misses, transient_cpu, ac_cpu = characterise(folder, header, netlist)
    except MeasureError as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1

    figures["idd_ota_ua"] = figures["idd_int"] * 1e6
    figures["idd_bias_ua"] = figures["idd_bias"] * 1e6
    for name, value in {**figures, **loops}.items():
        print(f"{name} = {value:.6g}")
    print(f"transient_cpu_s = {transient_cpu:.1f}")
    print(f"ac_cpu_s = {ac_cpu:.1f}")
    print(f"cpu_s = {transient_cpu + ac_cpu:.1f}")
    for miss in misses:
        print(f"ota: {miss}, so pm_deg is not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
