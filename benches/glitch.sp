* caddis-nest glitch: mid-scale carry, code 127 to 128 and back at frozen pointer 0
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
* Reset holds code 0 at the operating point and ends before the first falling edge. Code 127
* is registered at 5 ns, 128 at 15 ns and 127 at 25 ns, so the outputs step from 0 to 127 at
* the rising edge at 10 ns, which gives the array's delay, and carry at 20 and 30 ns.
vrst RSTS 0 pwl(0 0 2n 0 2.1n {vddd})
rrst RSTS RST_N 50
vmsb MSBS 0 pwl(0 0 10n 0 10.1n {vddd} 20n {vddd} 20.1n 0)
rmsb MSBS MSB 50
cmsb MSB 0 5f
vlow LOWS 0 pwl(0 0 3n 0 3.1n {vddd} 10n {vddd} 10.1n 0 20n 0 20.1n {vddd})
rlow LOWS LOW 50
clow LOW 0 5f
vfreeze FREEZE 0 {vddd}

* ENCODER
* register clock-to-output in the d_cosim delay, register drive as 100 ps edges behind 1 kohm
.model input_bridge adc_bridge (in_low = {vddd/2} in_high = {vddd/2} rise_delay = 10p fall_delay = 10p)
ain [LEAF RST_N MSB LOW LOW LOW LOW LOW LOW LOW FREEZE 0 0 0] [leaf_d rst_n_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d ptr0_d]
+ input_bridge
.model dem_encoder d_cosim (simulation = "$ROOT/build/dem_encoder_cosim.so" delay = 0.3n)
adut [leaf_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d ptr0_d] [
+ dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55 dout54 dout53 dout52
+ dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39 dout38
+ dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24
+ dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ null dem_encoder
.model drive_bridge dac_bridge (out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+ input_load = 1f t_rise = 100p t_fall = 100p)
adrive [dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55 dout54 dout53
+ dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42 dout41 dout40 dout39
+ dout38 dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25
+ dout24 dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [drive65 drive64 drive63 drive62 drive61 drive60 drive59 drive58 drive57 drive56 drive55 drive54
+ drive53 drive52 drive51 drive50 drive49 drive48 drive47 drive46 drive45 drive44 drive43 drive42
+ drive41 drive40 drive39 drive38 drive37 drive36 drive35 drive34 drive33 drive32 drive31 drive30
+ drive29 drive28 drive27 drive26 drive25 drive24 drive23 drive22 drive21 drive20 drive19 drive18
+ drive17 drive16 drive15 drive14 drive13 drive12 drive11 drive10 drive9 drive8 drive7 drive6 drive5
+ drive4 drive3 drive2 drive1 drive0] drive_bridge
rdrive0 drive0 D0 1k
rdrive1 drive1 D1 1k
rdrive2 drive2 D2 1k
rdrive3 drive3 D3 1k
rdrive4 drive4 D4 1k
rdrive5 drive5 D5 1k
rdrive6 drive6 D6 1k
rdrive7 drive7 D7 1k
rdrive8 drive8 D8 1k
rdrive9 drive9 D9 1k
rdrive10 drive10 D10 1k
rdrive11 drive11 D11 1k
rdrive12 drive12 D12 1k
rdrive13 drive13 D13 1k
rdrive14 drive14 D14 1k
rdrive15 drive15 D15 1k
rdrive16 drive16 D16 1k
rdrive17 drive17 D17 1k
rdrive18 drive18 D18 1k
rdrive19 drive19 D19 1k
rdrive20 drive20 D20 1k
rdrive21 drive21 D21 1k
rdrive22 drive22 D22 1k
rdrive23 drive23 D23 1k
rdrive24 drive24 D24 1k
rdrive25 drive25 D25 1k
rdrive26 drive26 D26 1k
rdrive27 drive27 D27 1k
rdrive28 drive28 D28 1k
rdrive29 drive29 D29 1k
rdrive30 drive30 D30 1k
rdrive31 drive31 D31 1k
rdrive32 drive32 D32 1k
rdrive33 drive33 D33 1k
rdrive34 drive34 D34 1k
rdrive35 drive35 D35 1k
rdrive36 drive36 D36 1k
rdrive37 drive37 D37 1k
rdrive38 drive38 D38 1k
rdrive39 drive39 D39 1k
rdrive40 drive40 D40 1k
rdrive41 drive41 D41 1k
rdrive42 drive42 D42 1k
rdrive43 drive43 D43 1k
rdrive44 drive44 D44 1k
rdrive45 drive45 D45 1k
rdrive46 drive46 D46 1k
rdrive47 drive47 D47 1k
rdrive48 drive48 D48 1k
rdrive49 drive49 D49 1k
rdrive50 drive50 D50 1k
rdrive51 drive51 D51 1k
rdrive52 drive52 D52 1k
rdrive53 drive53 D53 1k
rdrive54 drive54 D54 1k
rdrive55 drive55 D55 1k
rdrive56 drive56 D56 1k
rdrive57 drive57 D57 1k
rdrive58 drive58 D58 1k
rdrive59 drive59 D59 1k
rdrive60 drive60 D60 1k
rdrive61 drive61 D61 1k
rdrive62 drive62 D62 1k
rdrive63 drive63 D63 1k
rdrive64 drive64 D64 1k
rdrive65 drive65 D65 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices cut trtol to 1 for the whole circuit, which triples the timepoints of
* the analog core; keep the analog default
set xtrtol=7

save v(CLK) v(vddd) i(vmp) i(vmn)
* tstep 1p, as in the step bench, whose first time step failed at ss_cold with 10p
tran 1p 41n 0 50p
wrdata glitch.txt v(clk) v(vddd) i(vmp) i(vmn)
.endc
.end
