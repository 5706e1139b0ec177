* switch driver with its unit and quarter cells and the whole array's output step, nominal and with mismatch seeds

* CORNER
* ss_cold is ss_mm at -40 C and 1.7 V, ff_hot is ff_mm at 85 C and 1.9 V. Change the three
* lines below, for example with sed into a copy that is run from this folder. The mismatch
* sections are loaded at every corner, and the nominal figures switch the draws off.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vddd=1.8

.include ../../build/netlist/switch_driver.spice
.include ../../build/netlist/clock_inverter.spice
.include ../../build/netlist/unit_cell.spice
.include ../../build/netlist/quarter_cell.spice
.include ../../build/netlist/bias_gen.spice
.options reltol=1e-4

.param cwire=8 $ fF of metal2 on each line besides the switch gate
.param rwire=30 $ ohm, drawn line and route below the array
.param tr=100p

* SUPPLIES
* Each driver and each leaf has its own source so that the unit's driver is measured alone.
VDRVU vdrvu 0 {vddd}
VDRVQ vdrvq 0 {vddd}
VTREEU vtreeu 0 {vddd}
VTREEQ vtreeq 0 {vddd}
VDDA vdda 0 {vddd}

* BIAS
.nodeset v(vbp)={vddd - 1.32} v(vbc)={vddd - 1.19}
IREF 0 iref 31.25u
RIREF iref 0 10Meg
CIREF iref 0 1p
XBIAS vdda 0 iref vbp vbc bias_gen

* CLOCK
* CK starts high so that the latch is transparent at the operating point.
VCLK clksrc 0 pulse(0 {vddd} {5n-tr/2} {tr} {tr} {5n-tr} 10n)
XLEAFU vtreeu 0 clksrc cku clock_inverter
CWCKU cku 0 2f $ leaf route
XLEAFQ vtreeq 0 clksrc ckq clock_inverter
CWCKQ ckq 0 2f $ leaf route

* DATA
* D changes 1.5 ns after CK falls and toggles every cycle, so the pairs turn on at the CK
* rising edges near 10, 30 and 50 ns and off at those near 20, 40 and 60 ns. The figures are
* taken at 50 and 60 ns, after the follower supplies have left their operating-point levels.
VD dsrc 0 pulse(0 {vddd} {6.5n-tr/2} {tr} {tr} {10n-tr} 20n)
RD dsrc d 1k

* DRIVERS, LINES AND CELLS
* Unit 0 and the quarter cell, the worst pair of the step bench, each with its own driver.
* Each line is a pi section, half its wire at the driver and half at the switch gate. The
* common node and the source line carry the wiring of the drawn array's capacitance-only
* extraction, which the schematic cells lack. Each gate line couples 0.117 fF (0.035 fF in
* the quarter cell) into its common node, and that coupling alone takes about 3 % off the
* unit's pair current while GP falls.
XDRVU vdrvu 0 d cku gpudrv gnudrv switch_driver
CWPDU gpudrv 0 {0.5e-15*cwire}
RWPU gpudrv gpu {rwire}
CWPSU gpu 0 {0.5e-15*cwire}
CWNDU gnudrv 0 {0.5e-15*cwire}
RWNU gnudrv gnu {rwire}
CWNSU gnu 0 {0.5e-15*cwire}
XU vdda vbp vbc gpu gnu upu unu unit_cell
CCOMMONU xu.common 0 5.04f
CGPCOMMONU gpu xu.common 0.117f
CGNCOMMONU gnu xu.common 0.117f
CSOURCEU xu.cascode_source 0 57.3f

XDRVQ vdrvq 0 d ckq gpqdrv gnqdrv switch_driver
CWPDQ gpqdrv 0 {0.5e-15*cwire}
RWPQ gpqdrv gpq {rwire}
CWPSQ gpq 0 {0.5e-15*cwire}
CWNDQ gnqdrv 0 {0.5e-15*cwire}
RWNQ gnqdrv gnq {rwire}
CWNSQ gnq 0 {0.5e-15*cwire}
XQ vdda vbp vbc gpq gnq upq unq quarter_cell
CCOMMONQ xq.common 0 3.93f
CGPCOMMONQ gpq xq.common 0.035f
CGNCOMMONQ gnq xq.common 0.035f
CSOURCEQ xq.cascode_source 0 36.5f

* OUTPUTS AND THE ARRAY'S STEP
* Each cell has its own outputs. The other 64 elements of a full-scale step are a copy of
* the cell's drain currents, scaled by their share of the 255 LSB (62.75 units, or 254
* quarter cells). The copy carries the cell's gate charge as well, so each output takes
* both the array's current step and the kick of the falling gates (IOUTP dipped 5.9 mV
* ahead of its rise in the whole-core transient at ss_cold), and both follow this driver's
* own edges as its sizes change. Every element switches at once here, which is the
* steepest step the array can make.
VMPU upu ioutpu 0
RLPU ioutpu 0 50
CLPU ioutpu 0 2.27p $ pad and the extracted IOUTP bus
FARPU 0 ioutpu VMPU 62.75
VMNU unu ioutnu 0
RLNU ioutnu 0 50
CLNU ioutnu 0 2.245p $ pad and the extracted IOUTN bus
FARNU 0 ioutnu VMNU 62.75

VMPQ upq ioutpq 0
RLPQ ioutpq 0 50
CLPQ ioutpq 0 2.27p
FARPQ 0 ioutpq VMPQ 254
VMNQ unq ioutnq 0
RLNQ ioutnq 0 50
CLNQ ioutnq 0 2.245p
FARNQ 0 ioutnq VMNQ 254

.control
set num_threads=1
set numdgt=4
set wires = ( 4 8 12 )
set cells = ( u q )
set seeds = ( 11 12 13 14 15 16 17 18 19 20 21 22 )
set checked = ( ton toff gp_on gn_on gp_off gn_off cross_on cross_off equal_on equal_off
+ rate_on rate_off gate_on gate_off unit_off unit_on half_on half_off pair_on pair_on_min
+ pair_off pair_off_min drain_on drain_on_min drain_off drain_off_min common_on common_on_min
+ common_on_max common_off common_off_min common_off_max )
set failures = 0

* NOMINAL DEVICES
alterparam mc_mm_switch=0

foreach wire $wires
  alterparam cwire = $wire
  reset
  save v(cku) v(gpu) v(gnu) v(gpq) v(gnq) v(xu.common) v(xq.common)
  save i(vdrvu) i(vtreeu) i(vmpu) i(vmnu) i(vmpq) i(vmnq)
  save @m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xu.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
  save @m.xq.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 1p 62n 0 1p
  echo
  echo "wire_ff $wire"

  * SUPPLY
  * the unit's driver and leaf over four whole cycles from 20 to 60 ns, one transition each
  let qdrv = 1e99
  let qtree = 1e99
  meas tran qdrv integ i(vdrvu) from=20n to=60n
  meas tran qtree integ i(vtreeu) from=20n to=60n
  if qdrv > 1e98 | qtree > 1e98
    echo "error: supply measure failed at $wire fF"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let supply = v(cku)[0]
  let energy_pj = -1e12*qdrv*supply/4
  let leaf_pj = -1e12*qtree*supply/4
  let total_pj = energy_pj + leaf_pj
  let supply_ua = -1e6*qdrv/40n
  echo "energy_pj $&energy_pj"
  echo "leaf_pj $&leaf_pj"
  echo "total_pj $&total_pj"
  echo "supply_ua $&supply_ua"

  foreach cell $cells
    * a measure that fails keeps the value set here
    foreach name $checked
      let $name = 1e99
    end
    let half = 0.5*supply

    * EDGES
    meas tran ton when v(cku)=$&half rise=5
    meas tran toff when v(cku)=$&half rise=6
    let ton_end = ton + 5n
    let toff_end = toff + 5n
    meas tran gp_on when v(gp$cell)=$&half fall=1 td=$&ton
    meas tran gn_on when v(gn$cell)=$&half rise=1 td=$&ton
    meas tran gn_off when v(gn$cell)=$&half fall=1 td=$&toff
    meas tran gp_off when v(gp$cell)=$&half rise=1 td=$&toff
    let gates = v(gp$cell) - v(gn$cell)
    meas tran cross_on when gates=0 fall=1 td=$&ton
    meas tran cross_off when gates=0 rise=1 td=$&toff

    * SEPARATION AT THE CURRENT TRANSFER
    let share = abs(@m.x{$cell}.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.x{$cell}.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
    let separation = deriv(gates)
    meas tran equal_on when share=0 rise=1 td=$&ton
    meas tran equal_off when share=0 fall=1 td=$&toff
    meas tran rate_on find separation at=$&equal_on
    meas tran rate_off find separation at=$&equal_off
    meas tran gate_on find v(gp$cell) at=$&equal_on
    meas tran gate_off find v(gp$cell) at=$&equal_off

    * OUTPUT CURRENT HALFWAY
    * as the model bench takes an element's delay, on the cell's IOUTP drain current
    let drain_p = i(vmp$cell)
    meas tran unit_off find drain_p at=$&ton
    meas tran unit_on find drain_p at=$&toff
    let drain_half = 0.5*(unit_off + unit_on)
    meas tran half_on when drain_p=$&drain_half rise=1 td=$&ton
    meas tran half_off when drain_p=$&drain_half fall=1 td=$&toff

    * PAIR CURRENT AND COMMON NODE
    * over 5 ns from the CK edge against the current at the edge, as the step bench takes them
    let pair = abs(@m.x{$cell}.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x{$cell}.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
    let drain = i(vmp$cell) + i(vmn$cell)
    let common = v(x{$cell}.common)
    meas tran pair_on find pair at=$&ton
    meas tran pair_on_min min pair from=$&ton to=$&ton_end
    meas tran pair_off find pair at=$&toff
    meas tran pair_off_min min pair from=$&toff to=$&toff_end
    meas tran drain_on find drain at=$&ton
    meas tran drain_on_min min drain from=$&ton to=$&ton_end
    meas tran drain_off find drain at=$&toff
    meas tran drain_off_min min drain from=$&toff to=$&toff_end
    meas tran common_on find common at=$&ton
    meas tran common_on_min min common from=$&ton to=$&ton_end
    meas tran common_on_max max common from=$&ton to=$&ton_end
    meas tran common_off find common at=$&toff
    meas tran common_off_min min common from=$&toff to=$&toff_end
    meas tran common_off_max max common from=$&toff to=$&toff_end

    foreach name $checked
      if $name > 1e98
        echo "error: measure $name failed for cell $cell at $wire fF"
        let failed = $failures + 1
        set failures = "$&failed"
      end
    end

    * RESULTS
    let separation_mv_per_ps = 1e-9*min(abs(rate_on), abs(rate_off))
    let pair_current_pct = 100*min(pair_on_min/pair_on, pair_off_min/pair_off)
    let drain_current_pct = 100*min(drain_on_min/drain_on, drain_off_min/drain_off)
    let node_swing_mv = 1e3*max(max(common_on_max - common_on, common_on - common_on_min), max(common_off_max - common_off, common_off - common_off_min))
    let switch_on_ps = (cross_on - ton)*1e12
    let switch_off_ps = (cross_off - toff)*1e12
    let edge_skew_ps = switch_off_ps - switch_on_ps
    let transfer_on_ps = (equal_on - ton)*1e12
    let transfer_off_ps = (equal_off - toff)*1e12
    let current_on_ps = (half_on - ton)*1e12
    let current_off_ps = (half_off - toff)*1e12
    let gp_on_ps = (gp_on - ton)*1e12
    let gn_on_ps = (gn_on - ton)*1e12
    let gp_off_ps = (gp_off - toff)*1e12
    let gn_off_ps = (gn_off - toff)*1e12
    let rate_on_mv_per_ps = 1e-9*abs(rate_on)
    let rate_off_mv_per_ps = 1e-9*abs(rate_off)
    let gate_on_mv = 1e3*gate_on
    let gate_off_mv = 1e3*gate_off
    echo "separation_mv_per_ps_$cell $&separation_mv_per_ps"
    echo "pair_current_pct_$cell $&pair_current_pct"
    echo "drain_current_pct_$cell $&drain_current_pct"
    echo "node_swing_mv_$cell $&node_swing_mv"
    echo "edge_skew_ps_$cell $&edge_skew_ps"
    echo "switch_on_ps_$cell $&switch_on_ps"
    echo "switch_off_ps_$cell $&switch_off_ps"
    echo "transfer_on_ps_$cell $&transfer_on_ps"
    echo "transfer_off_ps_$cell $&transfer_off_ps"
    echo "current_on_ps_$cell $&current_on_ps"
    echo "current_off_ps_$cell $&current_off_ps"
    echo "gp_on_ps_$cell $&gp_on_ps"
    echo "gn_on_ps_$cell $&gn_on_ps"
    echo "gp_off_ps_$cell $&gp_off_ps"
    echo "gn_off_ps_$cell $&gn_off_ps"
    echo "rate_on_mv_per_ps_$cell $&rate_on_mv_per_ps"
    echo "rate_off_mv_per_ps_$cell $&rate_off_mv_per_ps"
    echo "gate_on_mv_$cell $&gate_on_mv"
    echo "gate_off_mv_$cell $&gate_off_mv"
  end
end

* MISMATCH SEEDS
* Every device of both drivers, both cells and the bias draws its own sample, and the unit
* is measured. The gate crossing is the driver's own delay, the equal channel currents add
* the switches' threshold difference, and the halfway point of the IOUTP current is the
* model bench's measure.
alterparam cwire = 8
alterparam mc_mm_switch=1
set edges = ( ton toff cross_on cross_off equal_on equal_off unit_off unit_on half_on half_off )
set delays = ( switch_on_ps switch_off_ps transfer_on_ps transfer_off_ps current_on_ps current_off_ps )
set all_switch_on_ps = ( )
set all_switch_off_ps = ( )
set all_transfer_on_ps = ( )
set all_transfer_off_ps = ( )
set all_current_on_ps = ( )
set all_current_off_ps = ( )

foreach seed $seeds
  setseed $seed
  reset
  save v(cku) v(gpu) v(gnu) i(vmpu)
  save @m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xu.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 1p 62n 0 1p
  foreach name $edges
    let $name = 1e99
  end
  let half = 0.5*v(cku)[0]
  meas tran ton when v(cku)=$&half rise=5
  meas tran toff when v(cku)=$&half rise=6
  let gates = v(gpu) - v(gnu)
  meas tran cross_on when gates=0 fall=1 td=$&ton
  meas tran cross_off when gates=0 rise=1 td=$&toff
  let share = abs(@m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xu.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
  meas tran equal_on when share=0 rise=1 td=$&ton
  meas tran equal_off when share=0 fall=1 td=$&toff
  let drain_p = i(vmpu)
  meas tran unit_off find drain_p at=$&ton
  meas tran unit_on find drain_p at=$&toff
  let drain_half = 0.5*(unit_off + unit_on)
  meas tran half_on when drain_p=$&drain_half rise=1 td=$&ton
  meas tran half_off when drain_p=$&drain_half fall=1 td=$&toff
  foreach name $edges
    if $name > 1e98
      echo "error: measure $name failed at seed $seed"
      let failed = $failures + 1
      set failures = "$&failed"
    end
  end
  let switch_on_ps = (cross_on - ton)*1e12
  let switch_off_ps = (cross_off - toff)*1e12
  let transfer_on_ps = (equal_on - ton)*1e12
  let transfer_off_ps = (equal_off - toff)*1e12
  let current_on_ps = (half_on - ton)*1e12
  let current_off_ps = (half_off - toff)*1e12
  echo "seed $seed switch_on_ps $&switch_on_ps switch_off_ps $&switch_off_ps transfer_on_ps $&transfer_on_ps transfer_off_ps $&transfer_off_ps current_on_ps $&current_on_ps current_off_ps $&current_off_ps"
  set all_switch_on_ps = ( $all_switch_on_ps $&switch_on_ps )
  set all_switch_off_ps = ( $all_switch_off_ps $&switch_off_ps )
  set all_transfer_on_ps = ( $all_transfer_on_ps $&transfer_on_ps )
  set all_transfer_off_ps = ( $all_transfer_off_ps $&transfer_off_ps )
  set all_current_on_ps = ( $all_current_on_ps $&current_on_ps )
  set all_current_off_ps = ( $all_current_off_ps $&current_off_ps )
end

* SPREAD
echo
compose switch_on_ps values $all_switch_on_ps
compose switch_off_ps values $all_switch_off_ps
compose transfer_on_ps values $all_transfer_on_ps
compose transfer_off_ps values $all_transfer_off_ps
compose current_on_ps values $all_current_on_ps
compose current_off_ps values $all_current_off_ps
foreach delay $delays
  let spread = vecmax($delay) - vecmin($delay)
  let deviation = $delay - mean($delay)
  let sigma = sqrt(mean(deviation*deviation)*length($delay)/(length($delay) - 1))
  echo "spread_$delay $&spread"
  echo "sigma_$delay $&sigma"
end
echo "failures $failures"
.endc

.end
