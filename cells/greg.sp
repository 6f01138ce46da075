* greg: transconductance regulator. Sets the rail vdda so that a replica memory cell
* (gmem, diode-connected) has G = gm_n + gm_p = 1/R, R = 5.5 kOhm rppd (G = 181 uS at typical,
* vdda = 0.87 V).
* A constant-gm core (NMOS beta multiplier, source resistor Rs = 2R, start-up) makes a current
* I with gm(M1) = 1/(2R), M1 having the memory NMOS's W/L (6u/3u). Two copies of I are compared
* with two copies of the replica's current J; the error current 2(J - I) is a linear charge
* pump into a PI integrator (Rz in series with Ci, referred to vdd) whose node drives a PMOS
* pass device from vdd to vdda. In balance J = I, so the replica NMOS matches M1
* (gm_n = 1/(2R)) and, gm_p being close to gm_n, G = 1/R. Cascodes hold each NMOS copy at the
* V_DS of its reference. A slew assist speeds the start only while J < I/4.
* Principle after A. Worapishet, "Design of switched-current (SI) complex filter for
* Bluetooth for short range radio link", final research report (2004), section 3.3.4.
* Own current about 51 uA at typical, replica included (pass-device load current excluded).
* Area estimate (devices only, no routing): Ci 94 pF of cap_cmim 0.0625 mm^2; CDD 200 pF of
* NMOS gate 0.016 mm^2; pass device 480 fingers of 10u/0.5u about 0.0045 mm^2 with its
* diffusions; the rest (bias core, mirrors, rppd) about 0.002 mm^2: about 0.085 mm^2 in all
* (was about 0.47 mm^2 with 600 pF of MIM decoupling).  Ci is the next to shrink (review R20).
.subckt greg vdd vss vdda
* the loop closed at the pass gate (gregl brings the gate out for the loop-gain bench)
Xl vdd vss vdda pg pg gregl
.ends greg

* gregl: greg with its loop opened at the pass gate: ng is the integrator node (charge-pump
* output), pg the pass-device gate. greg ties them; the loop bench injects between them.
.subckt gregl vdd vss vdda ng pg
* --- constant-gm core: beta multiplier, K = 2.6, Rs = 2R ---
* M1: the memory NMOS's W/L, so gm/I at the core current tracks the replica's NMOS
XM1 nb nb vss vss sg13_lv_nmos w=6u l=3u
* MC1: cascode diode, lifts nc one V_GS above nb to bias the copies' cascodes
XMC1 nc nc nb vss sg13_lv_nmos w=6u l=1u
* M2: K = 2.6 times M1; V_GS1 - V_GS2 = I*Rs puts gm(M1) at 1/(2R) in moderate inversion
XM2 pd nb ns vss sg13_lv_nmos w=15.6u l=3u
* RS1: first half of Rs = 2R, 5.5 kOhm (w = 1u: 1.5 % sheet sigma, narrow-width error small)
XRS1 ns nr vss rppd w=1u l=21.2u
* RS2: second half of Rs, the same 5.5 kOhm unit R as RS1
XRS2 nr vss vss rppd w=1u l=21.2u
* MP2: PMOS mirror diode, L = 3u for matching at 8 uA, |V_DSsat| about 0.2 V
XMP2 pd pd vdd vdd sg13_lv_pmos w=12u l=3u
* MP1: mirror output, equal to MP2 so the two core branches carry the same I
XMP1 nc pd vdd vdd sg13_lv_pmos w=12u l=3u
* --- start-up: MS1 pulls nsu up while the core is off, MS3 then pulls the PMOS gate down ---
* MS1: weak always-on pull-up, L = 20u keeps it near 1 uA even at fast_hot
XMS1 nsu vss vdd vdd sg13_lv_pmos w=0.5u l=20u
* MS2: core-on sense, a full M1 copy (8 uA) outruns MS1 and holds nsu below 10 mV
XMS2 nsu nb vss vss sg13_lv_nmos w=6u l=3u
* MS3: kick, pulls pd down while the core is off; leaks under 10 nA when nsu < 10 mV
XMS3 pd nsu vss vss sg13_lv_nmos w=1u l=1u
* --- replica memory cell on vdda, diode-connected: draws J, G = gm_n + gm_p ---
Xrep vdda vss nrep nrep gmem
* --- J sense: 2J from two copies of the replica NMOS ---
* N3: two replica-NMOS copies (6u/3u, m = 2): pump current and loop gain doubled
XN3 n3d nrep vss vss sg13_lv_nmos w=6u l=3u m=2
* MC3: cascode matching MC1, holds n3d at V(nb), the replica's V_DS when J = I
XMC3 p4d nc n3d vss sg13_lv_nmos w=6u l=1u m=2
* P4: mirror diode for 2J (16 uA), W/L = 8 leaves V_SG about 0.55 V and room for 3x on start;
* four 8 um fingers: as one 32 um finger (outside the model's 0.15-10 um finger range) its V_T
* read high, V_SG rose to 0.68 V at ss/-10 C/1.08 V and put MC3 in triode (|J/I-1| 2.1 %)
XP4 p4d p4d vdd vdd sg13_lv_pmos w=32u l=4u ng=4
* P5: equal copy sourcing 2J into ng; L = 4u for output resistance (integrator DC gain > 150)
XP5 ng p4d vdd vdd sg13_lv_pmos w=32u l=4u ng=4
* --- core copy: 2I sunk from the integrator node ---
* N6: two M1 copies (m = 2) sinking 2I, the pump's reference side
XN6 n6d nb vss vss sg13_lv_nmos w=6u l=3u m=2
* MC6: cascode matching MC1, holds n6d at V(nb) as M1's drain sits
XMC6 ng nc n6d vss sg13_lv_nmos w=6u l=1u m=2
* --- PI integrator on the charge-pump node, referred to vdd (pass V_SG holds on supply steps) ---
* RZ: 1.6 kOhm, puts the zero 1/(Rz*Ci) near the vdda pole (about 1 MHz) to cancel it
XRZ ng ni vss rppd w=1u l=6u
* CI: 94 pF, loop crossover 0.28-0.47 MHz over the corners (closed-loop tau about 0.4 us)
XCI vdd ni cap_cmim w=50u l=50u m=25
* --- slew assist (start-up only): while J < I/4 it sinks 4I more from ng ---
* MA1: one replica-NMOS copy (J) pulling na down
XMA1 na nrep vss vss sg13_lv_nmos w=6u l=3u
* MA2: quarter-width copy of MP1 (I/4) pulling na up: na high only while J < I/4
XMA2 na pd vdd vdd sg13_lv_pmos w=3u l=3u
* MA3: switch, L = 1u so it leaks little with na at 20-30 mV in balance
XMA3 ng na nax vss sg13_lv_nmos w=2u l=1u
* MA4: 4I current limit: 32 uA more slews the 94 pF at about 0.5 V/us together with the pump
XMA4 nax nb vss vss sg13_lv_nmos w=6u l=3u m=4
* --- pass device ---
* MPASS: 0.4-1.5 mA (today's core to twice it); 0.11 V is all that is left across it at
* ss/-10 C/1.08 V with rppd at bcs (vdda 0.968 V), where |V_DSsat| has a weak-inversion floor
* near 4 kT/q (0.09-0.1 V).  W = 800u read 0.126 V there (review R16); W = 4.8 mm in 10 um
* fingers reads 0.099 V at 0.54 mA and 0.105 V at 1.07 mA (crossings ss_cold_lo_bcs).
* Gate area 2400 um^2 (about 33 pF, mostly in parallel with the integrator's Ci).
XMPASS vdda pg vdd vdd sg13_lv_pmos w=4800u l=0.5u ng=480
* --- vdda decoupling ---
* CDD: NMOS gate capacitance, gate on vdda (0.8-0.97 V, strong inversion), source, drain and
* body on vss: 12.5 fF/um^2 (operating point, ff/70 C/0.8 V) against 1.5 for cap_cmim, gate
* leakage about 0.2 nA/um^2 there.  400 x 10u/4u = 16000 um^2, about 200 pF (was 600 pF of
* MIM, 0.27 % p-p against a +/-30 uA square load; the first core read 0.021-0.036 % on it).
* Channel resistance about 0.5 Ohm in all, 0.1 ns with the 200 pF.
XCDD vss vdda vss vss sg13_lv_nmos w=10u l=4u m=400
.ends gregl
