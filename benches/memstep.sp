baksif memstep: one memory's settling through its gate switch, full-scale step
* Single-cell bench for the memory gate switch (design review R4).  One cascoded 32-unit
* memory (gmemc) with 18 units of copies on its gate (cint1's load, the largest), its
* cascode bias (cbias), on a rail held at greg's settled vdda of the corner (va, from the hand
* op runs; a bench supply through 0.5 Ohm, so that the regulator's own recovery does not
* move the reading).  The gate switch nsw closes at 100 ns and a current step of 20 uA (a memory's largest state at
* full scale, with its node at its highest and the switch's overdrive at its lowest) arrives
* through a 200 kOhm || 200 fF source.  The switch then stays closed: the gate's distance at
* 70 ns after the step from its value 700 ns after it, times G, is the settling error of a
* sampling phase.  Prints err70_na (and err35_na, half a phase, for tau).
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
Vph phx 0 PWL(0 0 100n 0 101n {vdd})
Rph phx ph 200
XS g d ph 0 nsw w={wsw}
* the step: 20 uA into the node through a Norton source
Istep vcm d PWL(0 0 300n 0 301n 20u)
Rs d vcm 200k
Cs d vcm 200f
Vcm vcm 0 0.4
.option method=gear reltol=1e-4
.save v(g) v(d) v(vdda)
.control
set num_threads=1
tran 0.1n 1.1u 0 0.5n
meas tran vg70 find v(g) at=371n
meas tran vg35 find v(g) at=335.5n
meas tran vginf find v(g) at=1u
meas tran vg0 find v(g) at=299n
meas tran va0 find v(vdda) at=299n
meas tran va1 find v(vdda) at=1u
echo "dv70 $&vg70 $&vg35 $&vginf $&vg0 $&va0 $&va1"
.endc
.end
