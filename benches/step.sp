* caddis-nest step: full-scale step 0 to 255 to 0 at pointer 0, both edges and both outputs
* Sparse 1.3, not KLU: with the switch-row drivers KLU failed the first time point at tt
* and ss_cold from an operating point that Sparse continues from
* 1 Tohm from every node to ground. The drivers' stacked nodes that float between two off
* devices (the NAND stages' middle nodes) stopped some transients on their first step.
.option rshunt=1e12

.include "$ROOT/spice/caddis_nest.spice"
.include "$ROOT/spice/clock_tree.spice"
.include "$ROOT/benches/harness.spice"
.include "$ROOT/benches/step_nodeset.spice"

* CLOCK
* starts high so that the latches are transparent at the operating point
vclk CLKS 0 pulse({vddd} 0 5n 100p 100p 4.9n 10n)
rclk CLKS CLK 50

* CONTROL PINS
* Reset holds code 0 at the operating points and ends before the first falling edge.
* The code is 255 from the rising edge at 10 ns to the one at 30 ns, so the outputs step
* up on the rising edge at 20 ns and down on the one at 40 ns.
vrst RSTS 0 pwl(0 0 2n 0 2.1n {vddd})
rrst RSTS RST_N 50
vcode CODES 0 pwl(0 0 10n 0 10.1n {vddd} 30n {vddd} 30.1n 0)
rcode CODES CODE 50
ccode CODE 0 5f
vfreeze FREEZE 0 {vddd}

* ENCODER
* register clock-to-output in the d_cosim delay, register drive as 100 ps edges behind 1 kohm
.model input_bridge adc_bridge (in_low = {vddd/2} in_high = {vddd/2} rise_delay = 10p fall_delay = 10p)
ain [LEAF RST_N CODE CODE CODE CODE CODE CODE CODE CODE FREEZE 0 0 0] [leaf_d rst_n_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d ptr0_d]
+ input_bridge
.model dem_encoder d_cosim (simulation = "$ROOT/build/dem_encoder_cosim.so" delay = 0.3n)
.include "$ROOT/benches/encoder_outputs.spice"
* vfinal only sets the DC codes of the final values and is 0 V in the transient.
vfinal0 reg0 drive0 0
rdrive0 reg0 D0 1k
vfinal1 reg1 drive1 0
rdrive1 reg1 D1 1k
vfinal2 reg2 drive2 0
rdrive2 reg2 D2 1k
vfinal3 reg3 drive3 0
rdrive3 reg3 D3 1k
vfinal4 reg4 drive4 0
rdrive4 reg4 D4 1k
vfinal5 reg5 drive5 0
rdrive5 reg5 D5 1k
vfinal6 reg6 drive6 0
rdrive6 reg6 D6 1k
vfinal7 reg7 drive7 0
rdrive7 reg7 D7 1k
vfinal8 reg8 drive8 0
rdrive8 reg8 D8 1k
vfinal9 reg9 drive9 0
rdrive9 reg9 D9 1k
vfinal10 reg10 drive10 0
rdrive10 reg10 D10 1k
vfinal11 reg11 drive11 0
rdrive11 reg11 D11 1k
vfinal12 reg12 drive12 0
rdrive12 reg12 D12 1k
vfinal13 reg13 drive13 0
rdrive13 reg13 D13 1k
vfinal14 reg14 drive14 0
rdrive14 reg14 D14 1k
vfinal15 reg15 drive15 0
rdrive15 reg15 D15 1k
vfinal16 reg16 drive16 0
rdrive16 reg16 D16 1k
vfinal17 reg17 drive17 0
rdrive17 reg17 D17 1k
vfinal18 reg18 drive18 0
rdrive18 reg18 D18 1k
vfinal19 reg19 drive19 0
rdrive19 reg19 D19 1k
vfinal20 reg20 drive20 0
rdrive20 reg20 D20 1k
vfinal21 reg21 drive21 0
rdrive21 reg21 D21 1k
vfinal22 reg22 drive22 0
rdrive22 reg22 D22 1k
vfinal23 reg23 drive23 0
rdrive23 reg23 D23 1k
vfinal24 reg24 drive24 0
rdrive24 reg24 D24 1k
vfinal25 reg25 drive25 0
rdrive25 reg25 D25 1k
vfinal26 reg26 drive26 0
rdrive26 reg26 D26 1k
vfinal27 reg27 drive27 0
rdrive27 reg27 D27 1k
vfinal28 reg28 drive28 0
rdrive28 reg28 D28 1k
vfinal29 reg29 drive29 0
rdrive29 reg29 D29 1k
vfinal30 reg30 drive30 0
rdrive30 reg30 D30 1k
vfinal31 reg31 drive31 0
rdrive31 reg31 D31 1k
vfinal32 reg32 drive32 0
rdrive32 reg32 D32 1k
vfinal33 reg33 drive33 0
rdrive33 reg33 D33 1k
vfinal34 reg34 drive34 0
rdrive34 reg34 D34 1k
vfinal35 reg35 drive35 0
rdrive35 reg35 D35 1k
vfinal36 reg36 drive36 0
rdrive36 reg36 D36 1k
vfinal37 reg37 drive37 0
rdrive37 reg37 D37 1k
vfinal38 reg38 drive38 0
rdrive38 reg38 D38 1k
vfinal39 reg39 drive39 0
rdrive39 reg39 D39 1k
vfinal40 reg40 drive40 0
rdrive40 reg40 D40 1k
vfinal41 reg41 drive41 0
rdrive41 reg41 D41 1k
vfinal42 reg42 drive42 0
rdrive42 reg42 D42 1k
vfinal43 reg43 drive43 0
rdrive43 reg43 D43 1k
vfinal44 reg44 drive44 0
rdrive44 reg44 D44 1k
vfinal45 reg45 drive45 0
rdrive45 reg45 D45 1k
vfinal46 reg46 drive46 0
rdrive46 reg46 D46 1k
vfinal47 reg47 drive47 0
rdrive47 reg47 D47 1k
vfinal48 reg48 drive48 0
rdrive48 reg48 D48 1k
vfinal49 reg49 drive49 0
rdrive49 reg49 D49 1k
vfinal50 reg50 drive50 0
rdrive50 reg50 D50 1k
vfinal51 reg51 drive51 0
rdrive51 reg51 D51 1k
vfinal52 reg52 drive52 0
rdrive52 reg52 D52 1k
vfinal53 reg53 drive53 0
rdrive53 reg53 D53 1k
vfinal54 reg54 drive54 0
rdrive54 reg54 D54 1k
vfinal55 reg55 drive55 0
rdrive55 reg55 D55 1k
vfinal56 reg56 drive56 0
rdrive56 reg56 D56 1k
vfinal57 reg57 drive57 0
rdrive57 reg57 D57 1k
vfinal58 reg58 drive58 0
rdrive58 reg58 D58 1k
vfinal59 reg59 drive59 0
rdrive59 reg59 D59 1k
vfinal60 reg60 drive60 0
rdrive60 reg60 D60 1k
vfinal61 reg61 drive61 0
rdrive61 reg61 D61 1k
vfinal62 reg62 drive62 0
rdrive62 reg62 D62 1k
vfinal63 reg63 drive63 0
rdrive63 reg63 D63 1k
vfinal64 reg64 drive64 0
rdrive64 reg64 D64 1k
vfinal65 reg65 drive65 0
rdrive65 reg65 D65 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices cut trtol to 1 for the whole circuit, which triples the timepoints of
* the analog core; keep the analog default
set xtrtol=7

* STEP
* the array-side gates of every pair, for the switching times
set gates = ( )
let bit = 0
while bit < 66
  set gates = ( $gates v(xdut.gp$&bit) v(xdut.gn$&bit) )
  let bit = bit + 1
end
save v(CLK) i(vmp) i(vmn) v(xdut.vbp) v(vddd) $gates
* ARRAY SAVES
* The first time step follows tstep: at ss_cold a 10p tstep failed on the first step
* with the switch-row drivers, so tstep is 1p and only the maximum step sets the grid.
tran 1p 60n 0 50p

* START
* The transient's first point is its operating point, code 0 with the latches transparent
* and the encoder held in reset, so it gives the DC outputs of code 0.
let rail = v(vddd)[0]
set supply = "$&rail"
let p0 = i(vmp)[0]
let n0 = i(vmn)[0]
set opplot = $curplot

let vbp = v(xdut.vbp)
let vddd = v(vddd)
* ARRAY PROBES
wrdata step.txt v(clk) i(vmp) i(vmn) vbp vddd common_u0 pair_u0 common_u8 pair_u8 common_u63 pair_u63 common_half pair_half common_quarter pair_quarter
wrdata step_gates.txt $gates

* FINAL VALUES
* Code 255 raises every control but unit 7 of subarray 0. The driver nodesets move to
* code 255 with step_final, which needs a reset, so this operating point comes last.
alterparam step_final = 1
reset
let bit = 0
while bit < 66
  if bit <> 7
    alter vfinal$&bit dc = $supply
  end
  let bit = bit + 1
end
op
let p255 = i(vmp)
let n255 = i(vmn)
set fullplot = $curplot
setplot new
let number = vector(1)
let final_p0 = {$opplot}.p0
let final_n0 = {$opplot}.n0
let final_p255 = {$fullplot}.p255
let final_n255 = {$fullplot}.n255
wrdata step_final.txt final_p0 final_n0 final_p255 final_n255
.endc
.end
