* caddis-nest sine: whole circuit with the d_cosim encoder, DEM on, 15/32 fs full-scale sine
* KLU, because Sparse 1.3 spends most of the run factoring a matrix of this size
.option klu
* 1 Tohm from every node to ground. The drivers' stacked nodes that float between two off
* devices (the NAND stages' middle nodes) stopped some transients on their first step.
.option rshunt=1e12

.include "$ROOT/spice/caddis_nest.spice"
.include "$ROOT/spice/clock_tree.spice"
.include "$ROOT/benches/harness.spice"
.include "$ROOT/benches/sweep_nodeset.spice"
.include "$ROOT/benches/sine_stimulus.spice"

* CLOCK
* starts high so that the latches are transparent at the operating point
vclk CLKS 0 pulse({vddd} 0 10n 100p 100p 4.9n 10n)
rclk CLKS CLK 50

* CONTROL PINS
* three falling edges in reset, DEM on
vrst RSTS 0 pwl(0 0 35n 0 35.1n {vddd})
rrst RSTS RST_N 50
vfreeze FREEZE 0 0
vptr2 PTR2 0 0
vptr1 PTR1 0 0
vptr0 PTR0 0 0

* ENCODER
* register clock-to-output in the d_cosim delay, register drive as 100 ps edges behind 1 kohm
.model input_bridge adc_bridge (in_low = {vddd/2} in_high = {vddd/2} rise_delay = 10p fall_delay = 10p)
ain [LEAF RST_N CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FREEZE PTR2 PTR1 PTR0] [leaf_d
+ rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d
+ ptr0_d]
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
save v(CLK) i(vmp) i(vmn) i(vdda) i(vddd) v(VDDA) v(VDDD)
* Steps of up to 500 ps only span the settled end of each period; against 100 ps the error
* and the power at tt moved by less than 0.02 % (doc/design_notes.md).
tran 20p 210n 0 500p
wrdata sine.txt v(clk) i(vmp) i(vmn) i(vdda) i(vddd) v(vdda) v(vddd)
.endc
.end
