# Design notes

Failures met while building the macro, each with its cause and the fix.

## DC sweeps needed gmin stepping at every point

The first ramp runs took about 5 CPU minutes each with stub drivers and would have taken close to an hour with the real ones, and the logs showed gmin stepping at most codes. signoff runs ngspice with `ngbehavior=hsa`, and in that mode a DC sweep solves every point with a full operating point from the initial guess instead of from the previous point. From zero, the bias loop of bias_gen and the drivers' latches and cross-coupled output stages do not converge by Newton, so most points fell back to gmin stepping. Plain ngspice solved the same sweep in about 2 minutes.

Fix, in two parts:
- The bench harness sets `.nodeset` on VBP and VBC at `vdd - 1.2 V`, close to the bias point at every corner, so the first operating point converges quickly.
- The static benches hold an XSPICE bridge that watches ground. With an event-driven instance in the circuit, ngspice takes its event-driven DC path, which warm-starts each sweep point from the previous one. A bridge on a live node (the clock pin, LEAF) toggled during source stepping and stopped the operating point with too many analog and event alternations, so it watches ground. Every nested sweep restarts from the initial guess at each outer step, so the tester sweeps one flat index instead of code and pointer.

A ramp run now takes about 2.6 CPU minutes (`signoff sim signoff/caddis_nest.toml ramp --corner ss_cold`, schematic). Nodesets on every driver node were tried first; they removed the gmin stepping but still took about 3.5 s a code.

## Transient benches were slow

The first step run took 6.6 minutes for 110 ns and the first sine run would not finish in 12 minutes. Sparse 1.3 spent most of each iteration factoring the matrix of about 2600 devices, and the XSPICE instances of the sine bench cut trtol to 1 for the whole circuit. The transient and DC benches now use KLU (not the noise bench, where KLU breaks .noise), the sine bench sets `xtrtol=7` to keep the analog default, and the step bench's maximum step is 50 ps. Settling moved by under 5 ps. A sine run now takes about 13 CPU minutes and a step run about 2.5.

## The encoder's 66-bit output vector did not build

`ngspice vlnggen` generates code that does not compile for a port wider than
64 bits, and the ngspice-45 shim reads ports of 33 to 64 bits with an `int` shift,
which gives wrong bits. The d_cosim wrapper therefore has three output ports of at
most 32 bits (lsb_on, units 63 to 32, units 31 to 0). Verilator orders ports by
width class and then by declaration, so d_cosim still sees one 66-bit list with
bit 65 first. A reversed output list makes the encoder's own deck fail, so the
order is checked.

## vlnggen exits 0 when the build fails

With a syntax error in the RTL, `ngspice vlnggen` printed the compiler errors and
returned 0, and make kept the old library. The Makefile rule now deletes the old
library first and fails when no new one appears.

## Dummy units doubled the parse time

The first unit_array held the 44 dummy units of the planned layout ring, with every
terminal on VDDA. They carry no current and changed no result, but they doubled the
parse time of every bench. They are left out of the schematic array and come back
with the drawn array, where LVS needs them.

## Switch pair dipped at ss_cold

The first full-circuit step run at ss_cold (`signoff sim signoff/caddis_nest.toml step --corner ss_cold`, schematic) settled in 1.58 ns against 4.0, and VBP moved 0.006 mV. The switching goals missed there: the units' pair current fell to 88.0 % of the unit (goal at least 90 %) and the quarter cell's common node moved 50.4 mV (goal at most 50). At tt the same bench gave 92.2 % and 40.9 mV. The driver's block deck had shown 94.7 % at ss_cold, because it judged a single driver with its own D timing, while the step bench switches all 65 cells at once from the register drive. The crossing of GP and GN sits too high at ss, so both switches are partly off together for a moment.

The waveforms showed a drop of the common node, not a rise: the incoming gate landed while the outgoing switch was still fully on, and at ss_cold the detector and the follower took about 120 ps to start the other output's rise. The dip in pair current was the rebound as the cascode recharged the node. The follower's supply node also collapsed by charge sharing at ss_cold. The fix resized the output stage and kept its structure: wider output nfets and longer output pfets, a stronger follower supply and a detector of twice the width at the same threshold. The step bench then gave, at tt, ss_cold and ff_hot, 23.9, 37.0 and 27.1 mV of node swing and 93.6, 92.4 and 93.5 % pair current, with settling of 1.34, 1.50 and 1.26 ns (`signoff sim ... step`, schematic). The drivers' block deck power rose from 0.37 to 0.45 mW for all 66.
