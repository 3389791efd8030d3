nowtap aggressor: core supply bounce through the package and substrate into the tap, front end tracking
.include $SIGNOFF_HEADER
.include $STDCELLS
.include $SIGNOFF_NETLIST
.include $ROOT/spice/frontend.spice

* Values marked "paper" come from "Substrate noise coupling: a pain for mixed-signal systems" (Sections 2 to 4).
* The paper gives no package, core or substrate values for a part like ours, so the others are chosen, each for
* the reason beside it.

* CORE CURRENT PULSES
.param period=40n                  ; 25 MHz core clock, rising edges at multiples of the period
.param activity=0.15               ; paper, Section 2: switching activity A typically 0.05 to 0.30, mid-range
.param cc=300p                     ; chosen: core circuit capacitance Cc, about 60 kgates at 5 fF
.param cd=500p                     ; chosen: on-chip decoupling Cd under the core's supply grid
.param trise=1n                    ; chosen: flip-flops switching right after the edge (paper, Section 4, Figure 9)
.param tfall=3n                    ; chosen: combinational logic settling behind them
.param charge={activity*cc*vdd}    ; paper, equation 1: the switched charge A Cc VDD
.param ipeak={2*charge/(trise+tfall)}

* PACKAGE OF THE CORE SUPPLY
.param lp=5n                       ; chosen: bondwire and lead of each connection, about 1 nH/mm
.param rp=0.5                      ; chosen: bondwire, lead and supply grid of each connection
* With both connections in the loop, equation 2 puts the package resonance at 56 MHz, beside the 55 MHz that the
* paper reports for its test chip (Section 3).

* SUBSTRATE
* Paper, Section 3: a high-ohmic substrate of 18 ohm cm. Each resistor is a spreading resistance rho/(4a) of a
* contact region of radius a, with the substrate's dielectric relaxation time (rho x eps_si, 19 ps) across it.
.param rtie=5                      ; chosen: the core's own substrate ties under its ground grid
.param cwell=50p                   ; chosen: n-well junctions of the core, from VDD into the substrate (Section 2)
.param rcore=90                    ; chosen: spreading out of the core region, a = 500 um
.param rtap=450                    ; chosen: spreading into the tap region, a = 100 um
.param rguard=300                  ; chosen: the analog blocks' substrate contacts beside the tap, to vssa
.param trelax=19p

* CORE SUPPLY, PACKAGE AND DECOUPLING
vcore vddx 0 {vdd}
lpvdd vddx vddp {lp}
rpvdd vddp vdd_core {rp}
lpvss vssx 0 {lp}
rpvss vss_core vssx {rp}
ccore vdd_core vss_core {cc}
cdecap vdd_core vss_core {cd}
* The pulse's top lasts 1 ps, because a width of 0 means the stop time in ngspice.
iswitch vdd_core vss_core pulse(0 {ipeak} {period} {trise} {tfall} 1p {period})

* SUBSTRATE NETWORK
rtie vss_core sub_core {rtie}
cwell vdd_core sub_core {cwell}
rcore sub_core sub_mid {rcore}
ccore_sub sub_core sub_mid {trelax/rcore}
rtap sub_mid tap {rtap}
ctap_sub sub_mid tap {trelax/rtap}
rguard tap 0 {rguard}
cguard tap 0 {trelax/rguard}
cwtap tap 0 50f                    ; estimated wire load from the tap contact to the front end

* ANALOG SUPPLY, BIAS AND REFERENCES
vsup vdda_s 0 {vdd}
rsup vdda_s vdda 0.5
cdec vdda 0 100p
iib vdda_s ibias 10u
vrefp refp_s 0 {0.5*vdd + 0.2}
vrefn refn_s 0 {0.5*vdd - 0.2}
rrefp refp_s refp 50
rrefn refn_s refn 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50

* TRACKING PHASES
* phi1e and phi1 are held in the track phase, so the bottom plates follow the tap as they do for the 20 ns and more
* before every sampling instant.
vphi1 phi1_s 0 {vdd}
vphi1b phi1_b_s 0 0
vphi2 phi2_s 0 0
vphi2b phi2_b_s 0 {vdd}
vcal cal_s 0 0
rphi1 phi1_s phi1 1k
rphi1e phi1_s phi1e 1k
rphi1b phi1_b_s phi1_b 1k
rphi1eb phi1_b_s phi1e_b 1k
rphi2 phi2_s phi2 1k
rphi2b phi2_b_s phi2_b 1k
rcal cal_s cal 1k

* BLOCKS
* The summing nodes sit at vcmi, where the OTA holds them.
xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vcmo vcmc vdda bias
xfe vdda 0 tap tapref cal phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmi vcmi frontend

.meas tran fres_mhz param='1e-6/(2*3.14159265*sqrt(2*lp*(cc+cd)))'
.meas tran bounce_eq1_mv param='1e3*0.5*activity*vdd*cc/(cc+cd)'
.meas tran ipeak_ma param='1e3*ipeak'

.control
save v(tap) v(tapref) v(vss_core) v(xfe.botp) v(xfe.topp) v(xfe.botn) v(xfe.topn)
* The network has settled by the 8th edge (the package ring decays with 2 lp / rp = 20 ns). The period before the
* probed one is kept to show that. A 10 ps step limit moved the tap at the 32 instants by at most 0.015 mV.
tran 0.1n 361n 279n 0.1n
rusage all
wrdata aggressor.txt v(tap) v(tapref) v(vss_core) v(xfe.botp) v(xfe.topp) v(xfe.botn) v(xfe.topn)
.endc
.end
