* caddis-nest ramp: DC transfer over every code, pointer frozen at 0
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

vcode CODE 0 0
vptr PTR 0 0
vsel SEL 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata ramp.txt i(vmp) i(vmn)
.endc
.end
