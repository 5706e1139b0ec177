* switch driver into the short gate lines of the switch row, clocked transient

* CORNER
* ss_cold is ss at -40 C and 1.7 V, ff_hot is ff at 85 C and 1.9 V. Change the three lines
* below, for example with sed into a copy that is run from this folder.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vddd=1.8

.include ../../build/netlist/switch_driver.spice
.include ../../build/netlist/clock_inverter.spice
.include ../../build/netlist/unit_cell.spice
.include ../../build/netlist/bias_gen.spice
.options reltol=1e-4

.param cwire=8 $ fF of metal2 on each line besides the switch gate, stepped in the control section
.param rwire=30 $ ohm, drawn line and route below the array
.param tr=100p

* SUPPLIES
* The driver has its own source so that its current is measured alone.
VDRV vdrv 0 {vddd}
VDDA vdda 0 {vddd}
VTREE vtree 0 {vddd}

* BIAS
.nodeset v(vbp)={vddd - 1.32} v(vbc)={vddd - 1.19}
IREF 0 iref 31.25u
RIREF iref 0 10Meg
CIREF iref 0 1p
XBIAS vdda 0 iref vbp vbc bias_gen

* CLOCK
* A leaf inverter of the tree drives CK through its 15 um route. CK starts high so that
* the latch is transparent at the operating point.
VCLK clksrc 0 pulse(0 {vddd} {5n-tr/2} {tr} {tr} {5n-tr} 10n)
XLEAF vtree 0 clksrc ck clock_inverter
CWCK ck 0 2f $ leaf route

* DATA
* D changes 1.5 ns after CK falls and toggles every cycle, so the pair turns on at the
* CK rising edges near 10, 30 and 50 ns and off at those near 20, 40 and 60 ns. The edge
* figures are taken at 50 and 60 ns, where the follower supplies no longer hold their
* levels from the operating point.
VD dsrc 0 pulse(0 {vddd} {6.5n-tr/2} {tr} {tr} {10n-tr} 20n)
RD dsrc d 1k

* DRIVER, LINES AND UNIT
* Each line is a pi section, half its wire at the driver and half at the switch gate.
XDRV vdrv 0 d ck gpout gnout switch_driver
CWPD gpout 0 {0.5e-15*cwire}
RWP gpout gp {rwire}
CWPS gp 0 {0.5e-15*cwire}
CWND gnout 0 {0.5e-15*cwire}
RWN gnout gn {rwire}
CWNS gn 0 {0.5e-15*cwire}
XU vdda vbp vbc gp gn ioutp ioutn unit_cell

* LOADS
VMP ioutp xp 0
RLP xp 0 50
VMN ioutn xn 0
RLN xn 0 50

.control
set num_threads=1
set numdgt=4
set wires = ( 4 8 12 )

foreach wire $wires
  alterparam cwire = $wire
  reset
  save v(ck) v(gp) v(gn) v(xu.common) i(vdrv) i(vtree) i(vmp) i(vmn)
  save @m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xu.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 1p 62n 0 1p
  let supply = v(ck)[0]
  let half = 0.5*supply

  * EDGES
  meas tran ton when v(ck)=$&half rise=5
  meas tran toff when v(ck)=$&half rise=6
  let ton_end = ton + 2n
  let toff_end = toff + 2n
  meas tran gp_on when v(gp)=$&half fall=1 td=$&ton
  meas tran gn_on when v(gn)=$&half rise=1 td=$&ton
  meas tran gn_off when v(gn)=$&half fall=1 td=$&toff
  meas tran gp_off when v(gp)=$&half rise=1 td=$&toff
  * the pair switches where its gates cross, as the step bench takes it
  let gates = v(gp) - v(gn)
  meas tran cross_on when gates=0 fall=1 td=$&ton
  meas tran cross_off when gates=0 rise=1 td=$&toff

  * SEPARATION AT THE CURRENT TRANSFER
  * the gates' rate of separation at the instant the two channel currents are equal
  let share = abs(@m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xu.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
  let separation = deriv(gates)
  meas tran equal_on when share=0 rise=1 td=$&ton
  meas tran equal_off when share=0 fall=1 td=$&toff
  meas tran rate_on find separation at=$&equal_on
  meas tran rate_off find separation at=$&equal_off
  meas tran gate_on find v(gp) at=$&equal_on
  meas tran gate_off find v(gp) at=$&equal_off

  * PAIR CURRENT AND COMMON NODE
  * channel currents as in the step bench, drain currents including the gate charge
  let pair = abs(@m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xu.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
  let drain = i(vmp) + i(vmn)
  let common = v(xu.common)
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

  * SUPPLY
  * four whole cycles from 20 to 60 ns with two turn-on and two turn-off edges
  meas tran qdrv integ i(vdrv) from=20n to=60n
  meas tran qtree integ i(vtree) from=20n to=60n

  * RESULTS
  * energy per transition over the four cycles, one transition each
  let energy_pj = -1e12*qdrv*supply/4
  let leaf_pj = -1e12*qtree*supply/4
  let supply_ua = -1e6*qdrv/40n
  let separation_mv_per_ps = 1e-9*min(abs(rate_on), abs(rate_off))
  let pair_current_pct = 100*min(pair_on_min/pair_on, pair_off_min/pair_off)
  let drain_current_pct = 100*min(drain_on_min/drain_on, drain_off_min/drain_off)
  let node_swing_mv = 1e3*max(max(common_on_max - common_on, common_on - common_on_min), max(common_off_max - common_off, common_off - common_off_min))
  let gp_on_ps = (gp_on - ton)*1e12
  let gn_on_ps = (gn_on - ton)*1e12
  let gp_off_ps = (gp_off - toff)*1e12
  let gn_off_ps = (gn_off - toff)*1e12
  let switch_on_ps = (cross_on - ton)*1e12
  let switch_off_ps = (cross_off - toff)*1e12
  let edge_skew_ps = switch_off_ps - switch_on_ps
  let rate_on_mv_per_ps = 1e-9*abs(rate_on)
  let rate_off_mv_per_ps = 1e-9*abs(rate_off)
  let gate_on_mv = 1e3*gate_on
  let gate_off_mv = 1e3*gate_off
  echo
  echo "wire_ff $wire"
  echo "energy_pj $&energy_pj"
  echo "leaf_pj $&leaf_pj"
  echo "supply_ua $&supply_ua"
  echo "separation_mv_per_ps $&separation_mv_per_ps"
  echo "pair_current_pct $&pair_current_pct"
  echo "drain_current_pct $&drain_current_pct"
  echo "node_swing_mv $&node_swing_mv"
  echo "edge_skew_ps $&edge_skew_ps"
  echo "switch_on_ps $&switch_on_ps"
  echo "switch_off_ps $&switch_off_ps"
  echo "gp_on_ps $&gp_on_ps"
  echo "gn_on_ps $&gn_on_ps"
  echo "gp_off_ps $&gp_off_ps"
  echo "gn_off_ps $&gn_off_ps"
  echo "rate_on_mv_per_ps $&rate_on_mv_per_ps"
  echo "rate_off_mv_per_ps $&rate_off_mv_per_ps"
  echo "gate_on_mv $&gate_on_mv"
  echo "gate_off_mv $&gate_off_mv"
end
.endc

.end
