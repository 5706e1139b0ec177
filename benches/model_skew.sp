* caddis-nest model bench, skew part: every control toggled on both edges at pointers 0 and 4
* KLU, because Sparse 1.3 spends most of the run factoring a matrix of this size
.option klu
* 1 Tohm from every node to ground. The drivers' stacked nodes that float between two off
* devices (the NAND stages' middle nodes) stopped some transients on their first step.
.option rshunt=1e12

.include "$ROOT/spice/caddis_nest.spice"
.include "$ROOT/spice/clock_tree.spice"
.include "$ROOT/benches/harness.spice"
.include "$ROOT/benches/sweep_nodeset.spice"

* CLOCK
* starts high so that the latches are transparent at the operating point
vclk CLKS 0 pulse({vddd} 0 5n 100p 100p 4.9n 10n)
rclk CLKS CLK 50

* CONTROL PINS
* Reset holds code 0 at the operating point and ends before the first falling edge. Code 255
* at pointer 0 is registered at 5 ns and code 0 at 15 ns, then code 255 at pointer 4 at 25 ns
* and code 0 at 35 ns, so every control but unit 7 of subarray 0 (of subarray 4) turns on at
* the rising edge at 10 ns (30 ns) and off at the one at 20 ns (40 ns).
vrst RSTS 0 pwl(0 0 2n 0 2.1n {vddd})
rrst RSTS RST_N 50
vcode CODES 0 pwl(0 0 3n 0 3.1n {vddd} 10n {vddd} 10.1n 0 20n 0 20.1n {vddd} 30n {vddd} 30.1n 0)
rcode CODES CODE 50
ccode CODE 0 5f
vpointer POINTERS 0 pwl(0 0 20n 0 20.1n {vddd})
rpointer POINTERS PTR2 50
cpointer PTR2 0 5f
vfreeze FREEZE 0 {vddd}

* ENCODER
* register clock-to-output in the d_cosim delay, register drive as 100 ps edges behind 1 kohm
.model input_bridge adc_bridge (in_low = {vddd/2} in_high = {vddd/2} rise_delay = 10p fall_delay = 10p)
ain [LEAF RST_N CODE CODE CODE CODE CODE CODE CODE CODE FREEZE PTR2 0 0] [leaf_d rst_n_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d ptr0_d]
+ input_bridge
.model dem_encoder d_cosim (simulation = "$ROOT/build/dem_encoder_cosim.so" delay = 0.3n)
.include "$ROOT/benches/encoder_outputs.spice"
.include "$ROOT/benches/drive_resistors.spice"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices cut trtol to 1 for the whole circuit, which triples the timepoints of
* the analog core; keep the analog default
set xtrtol=7

save v(CLK)
* ARRAY SAVES
* tstep 1p, as in the step bench, whose first time step failed at ss_cold with 10p. The
* edges set their own steps; the largest step only spans the settled part of each period,
* and 200 ps instead of 50 ps moved no delay by more than 0.36 ps and no glitch charge by
* more than 5 aC at tt (doc/design_notes.md).
tran 1p 50n 0 200p
* ARRAY PROBES
.endc
.end
