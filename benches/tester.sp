* caddis-nest tester: production tester code set at every pointer, then each element alone
* KLU, because Sparse 1.3 spends most of the run factoring a matrix of this size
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

* tester code set {0, 1, 2, 4, 8, ..., 28, 32, 64, ..., 224} at every pointer, as one index
* from 0 to 135 (17 codes a pointer), so that one DC sweep covers it
vidx IDX 0 0
bptr PTR 0 v = floor((v(IDX) + 0.01) / 17)
bcode CODE 0 v = pwl(v(IDX) - 17 * floor((v(IDX) + 0.01) / 17), 0,0, 1,1, 2,2, 3,4, 4,8, 5,12, 6,16,
+ 7,20, 8,24, 9,28, 10,32, 11,64, 12,96, 13,128, 14,160, 15,192, 16,224)
vsel SEL 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TESTER READINGS
dc vidx 0 135 1
let code = v(code)
let pointer = v(ptr)
let current_p = i(vmp)
let voltage_p = v(ioutp)
wrdata tester_readings.txt code pointer current_p voltage_p

* EACH ELEMENT ALONE
* The load is cut to 1 mohm and its far end held at 0 V and at 100 mV, so that each element's
* current can be taken at the voltage the tester saw. SEL = 66 turns every element off.
alter rlp = 1m
dc vsel 0 66 1
let selected = v(sel)
let hold = v(hp)
let current_p = i(vmp)
wrdata tester_elements.txt selected hold current_p
alter vhp dc = 0.1
dc vsel 0 66 1
let selected = v(sel)
let hold = v(hp)
let current_p = i(vmp)
set appendwrite
unset wr_vecnames
wrdata tester_elements.txt selected hold current_p
.endc
.end
