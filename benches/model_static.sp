* caddis-nest model bench, static part: tester code set at every pointer and the agreement codes
* The whole core, as in the noise and tester benches, so that a seed draws the same part in
* every bench; KLU, because Sparse 1.3 spends most of the run factoring a matrix of this size
.option klu

* Device bypass: a transistor whose terminal voltages moved less than the tolerances keeps
* its last evaluation, and most of the 2500 driver transistors do not move between
* iterations. The ramp's currents agree with a run without it to 1e-7 LSB
* (doc/design_notes.md). Static decks only: in a transient it moved glitch charges.
.option bypass=1

.include "$ROOT/spice/caddis_nest.spice"
.include "$ROOT/spice/clock_tree.spice"
.include "$ROOT/benches/frozen_decoder.spice"
.include "$ROOT/benches/harness.spice"
.include "$ROOT/benches/static_drive.spice"
.include "$ROOT/benches/sweep_mode.spice"
* the first point converges directly only from the drivers' known state
.include "$ROOT/benches/sweep_nodeset.spice"

* CODES
* Index 0 to 135 is the tester code set {0, 1, 2, 4, 8, ..., 28, 32, 64, ..., 224} at pointers 0 to 7,
* 17 codes a pointer. Index 136 to 199 is code 4k + 3 at pointer 0, which the procedure never reads.
vidx IDX 0 0
bptr PTR 0 v = v(IDX) < 135.5 ? floor((v(IDX) + 0.01) / 17) : 0
bcode CODE 0 v = v(IDX) < 135.5 ? pwl(v(IDX) - 17 * floor((v(IDX) + 0.01) / 17), 0,0, 1,1, 2,2, 3,4, 4,8,
+ 5,12, 6,16, 7,20, 8,24, 9,28, 10,32, 11,64, 12,96, 13,128, 14,160, 15,192, 16,224) : 4 * (v(IDX) - 136) + 3
vsel SEL 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vidx 0 199 1
let code = v(code)
let pointer = v(ptr)
let current_p = i(vmp)
let current_n = i(vmn)
let voltage_p = v(ioutp)
let voltage_n = v(ioutn)
wrdata model_static.txt code pointer current_p current_n voltage_p voltage_n
.endc
.end
