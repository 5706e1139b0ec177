* caddis-nest ramp: DC transfer over every code, pointer frozen at 0
* KLU, because Sparse 1.3 spends most of the run factoring a matrix of this size
.option klu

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
