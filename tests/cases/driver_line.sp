* switch driver into one drawn gate line per output, clocked transient

* CORNER
* ss_cold is ss at -40 C and 1.7 V, ff_hot is ff at 85 C and 1.9 V.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vddd=1.8

.include ../../build/netlist/switch_driver.spice
.include ../../build/netlist/clock_inverter.spice
.include ../../build/netlist/unit_cell.spice
.include ../../build/netlist/bias_gen.spice
.options reltol=1e-4

.param cline=110 $ fF, shielded metal2 lane to ground, stepped in the control section
.param croute=8f $ estimated route from the driver to the lane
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
* CK rising edges near 10 and 30 ns and off at those near 20 and 40 ns. The figures are
* taken at 30 and 40 ns, where the follower supplies no longer hold their levels from the
* operating point.
VD dsrc 0 pulse(0 {vddd} {6.5n-tr/2} {tr} {tr} {10n-tr} 20n)
RD dsrc d 1k

* DRIVER, LINES AND UNIT
XDRV vdrv 0 d ck gp gn switch_driver
CWP gp 0 {croute}
CWN gn 0 {croute}
CLP gp 0 {1e-15*cline}
CLN gn 0 {1e-15*cline}
XU vdda vbp vbc gp gn ioutp ioutn unit_cell

* LOADS
VMP ioutp xp 0
RLP xp 0 50
VMN ioutn xn 0
RLN xn 0 50

.control
set num_threads=1
set numdgt=4
set loads = ( 80 110 150 )
let load_ff = vector(3)
let fall_on = vector(3)
let fall_off = vector(3)
let switch_on = vector(3)
let switch_off = vector(3)
let k = 0

foreach load $loads
  alterparam cline = $load
  reset
  save v(ck) v(gp) v(gn) v(xu.common) i(vdrv) i(vmp) i(vmn)
  save @m.xu.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xu.xmn.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 1p 50n 0 2p
  let half = 0.5*v(ck)[0]

  * EDGES
  meas tran ton when v(ck)=$&half rise=3
  meas tran toff when v(ck)=$&half rise=4
  let ton_end = ton + 5n
  let toff_end = toff + 5n
  meas tran gp_on when v(gp)=$&half fall=1 td=$&ton
  meas tran gn_on when v(gn)=$&half rise=1 td=$&ton
  meas tran gn_off when v(gn)=$&half fall=1 td=$&toff
  meas tran gp_off when v(gp)=$&half rise=1 td=$&toff
  * the pair switches where its gates cross, as the step bench takes it
  let gates = v(gp) - v(gn)
  meas tran cross_on when gates=0 fall=1 td=$&ton
  meas tran cross_off when gates=0 rise=1 td=$&toff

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
  * four whole cycles with two turn-on and two turn-off edges
  meas tran idrv avg i(vdrv) from=10n to=50n

  * RESULTS
  let pair_current_pct = 100*min(pair_on_min/pair_on, pair_off_min/pair_off)
  let drain_current_pct = 100*min(drain_on_min/drain_on, drain_off_min/drain_off)
  let node_swing_mv = 1e3*max(max(common_on_max - common_on, common_on - common_on_min), max(common_off_max - common_off, common_off - common_off_min))
  let gp_on_ps = (gp_on - ton)*1e12
  let gn_on_ps = (gn_on - ton)*1e12
  let gp_off_ps = (gp_off - toff)*1e12
  let gn_off_ps = (gn_off - toff)*1e12
  let switch_on_ps = (cross_on - ton)*1e12
  let switch_off_ps = (cross_off - toff)*1e12
  let falling_skew_ps = gn_off_ps - gp_on_ps
  let rising_skew_ps = gp_off_ps - gn_on_ps
  let edge_skew_ps = switch_off_ps - switch_on_ps
  let supply_ua = -1e6*idrv
  echo
  echo "line_ff $load"
  echo "pair_current_pct $&pair_current_pct"
  echo "drain_current_pct $&drain_current_pct"
  echo "node_swing_mv $&node_swing_mv"
  echo "gp_on_ps $&gp_on_ps"
  echo "gn_on_ps $&gn_on_ps"
  echo "gp_off_ps $&gp_off_ps"
  echo "gn_off_ps $&gn_off_ps"
  echo "falling_skew_ps $&falling_skew_ps"
  echo "rising_skew_ps $&rising_skew_ps"
  echo "switch_on_ps $&switch_on_ps"
  echo "switch_off_ps $&switch_off_ps"
  echo "edge_skew_ps $&edge_skew_ps"
  echo "supply_ua $&supply_ua"
  let load_ff[k] = $load
  let fall_on[k] = gp_on_ps
  let fall_off[k] = gn_off_ps
  let switch_on[k] = switch_on_ps
  let switch_off[k] = switch_off_ps
  let k = k + 1
end

* DELAY SLOPE
* between the lightest and the heaviest line, for the falling gate and the switching time
let span = load_ff[2] - load_ff[0]
let fall_slope = max(fall_on[2] - fall_on[0], fall_off[2] - fall_off[0])/span
let switch_slope = max(switch_on[2] - switch_on[0], switch_off[2] - switch_off[0])/span
echo
echo "falling_slope_ps_per_ff $&fall_slope"
echo "switch_slope_ps_per_ff $&switch_slope"
.endc

.end
