baksif memstep: one memory's settling through its gate switch, full-scale step
* Single-cell bench for the memory gate switch (design review R4).  One cascoded 32-unit
* memory (gmemc) with 18 units of copies on its gate (cint1's load, the largest), its
* cascode bias (cbias), on a rail held at greg's settled vdda of the corner (va, from the
* hand op runs; a bench supply through 0.5 Ohm, so that the regulator's own recovery does not
* move the reading).  The gate switch nsw closes at 100 ns and a current step of 20 uA (a
* large state at full scale, node high, switch overdrive low) arrives
* through a 200 kOhm || 200 fF source.  The switch then stays closed: the gate's distance at
* 70 ns after the step from its value 700 ns after it, times G (360 uS at slow_cold), is the
* settling error of a sampling phase.  Prints dv70_uv and dv35_uv (half a phase) and the
* gate's step dvstep_mv.  Then the charge the switch leaves on the gate as it opens (1 ns
* edge), at zero input (opened at 250 ns, closed again at 260 ns) and at the 20 uA step
* (opened at 1.05 us): inj0_uv and inj20_uv; G times their difference over 20 uA is the
* signal-dependent injection error, injsig_pct (G = 360 uS, slow_cold; scale by 404 and 455
* uS at tt and fast_hot).  The switch's dummy (wdum, 0 to leave it out) is on while it is open.  Run by hand at
* slow_cold for w = 2, 4 and 8 um (scratch copies with the corner's header, vdd and va); not
* a signoff bench.  Since review R27 the integrator cores' switch and dummy are sized on
* benches/phase.sp (the 64-unit memory, its real copies, cmc, the partner and the clocks);
* this bench stays as the record of the first sizing on the 32-unit memory.
.include $ROOT/cells/gmem.sp
.include $ROOT/cells/gcopy.sp
.include $ROOT/cells/cbias.sp
.include $ROOT/cells/nsw.sp
.param wsw=4u
* va: greg's vdda at tt / slow_cold / fast_hot is 0.871 / 0.932 / 0.824 V
.param va=0.932
Vsup vsup 0 PWL(0 0 20n {va})
Rsup vsup vdda 0.5
Vdr vdd 0 {vdd}
XB vdda 0 bn bp cbias
XM vdda 0 g d bn bp gmemc
XL vdda 0 g dl bn bp gcopy n=18
Vdl dl 0 0.4
* gate switch: driven to vdd through 200 Ohm with a 1 ns edge, as the clock buffers do
Vph phx 0 PWL(0 0 100n 0 101n {vdd} 250n {vdd} 251n 0 260n 0 261n {vdd} 1.05u {vdd} 1.051u 0)
Rph phx ph 200
XS g d ph 0 nsw w={wsw}
* its dummy (cells/icore.sp), 0.6 of the switch, driven by the other early phase: on 2 ns
* after the switch opens, off 1 ns before it closes again
.param wdum=2.4u
Vpd pdx 0 PWL(0 0 252n 0 253n {vdd} 259n {vdd} 260n 0 1.053u 0 1.054u {vdd})
Rpd pdx pd 200
XD g g pd 0 nsw w={wdum}
* the step: 20 uA into the node through a Norton source
Istep vcm d PWL(0 0 300n 0 301n 20u)
Rs d vcm 200k
Cs d vcm 200f
Vcm vcm 0 0.4
.option method=gear reltol=1e-4
.save v(g) v(d) v(vdda)
.control
set num_threads=1
tran 0.1n 1.15u 0 0.5n
meas tran vg70 find v(g) at=371n
meas tran vg35 find v(g) at=335.5n
meas tran vginf find v(g) at=1u
meas tran vg0 find v(g) at=299n
let dv70 = (vg70 - vginf) * 1e6
let dv35 = (vg35 - vginf) * 1e6
let dvs = (vginf - vg0) * 1e3
meas tran vgo0 find v(g) at=249n
meas tran vgh0 find v(g) at=258n
meas tran vgo20 find v(g) at=1.049u
meas tran vgh20 find v(g) at=1.1u
let inj0 = (vgh0 - vgo0) * 1e6
let inj20 = (vgh20 - vgo20) * 1e6
let injs = 360e-6 * (inj20 - inj0) * 1e-6 / 20e-6 * 100
echo "dv70_uv = $&dv70"
echo "dv35_uv = $&dv35"
echo "dvstep_mv = $&dvs"
echo "inj0_uv = $&inj0"
echo "inj20_uv = $&inj20"
echo "injsig_pct = $&injs"
.endc
.end
