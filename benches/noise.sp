* caddis-nest noise: operating point, each element's current and output noise at 10 MHz, code 128
* Sparse 1.3, because KLU breaks .noise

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
* The operating point converges directly only from the drivers' known state.
.include "$ROOT/benches/noise_nodeset.spice"

vcode CODE 0 128
vptr PTR 0 0
vsel SEL 0 -1

* noise inputs, zero at DC
izp 0 IOUTP dc 0 ac 1
izn 0 IOUTN dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* OUTPUT NOISE OF IOUTP
* Each test current sits on its output, so inoise_spectrum is the output noise
* voltage over |Zout|, the noise current that the converter drives into its load. The
* analysis solves the operating point first, and the devices keep it for the probes below,
* so no separate op is run: each operating point spends most of its time on the nodesets.
noise v(IOUTP) izp lin 1 10meg 10meg
wrdata noise_current_p.txt inoise_spectrum onoise_spectrum

* STACK AND BIAS DEVICES
* |Vds|, |Vdsat| and |Id| of every array device and of the bias devices. The array's lines
* are placed by caddis.deckrun from the run's own netlist, schematic or extracted.
setplot const
let stack_vds = vector(1000)
let stack_vdsat = vector(1000)
let stack_id = vector(1000)
let element_current = vector(66)
let n = 0
* ARRAY PROBES
foreach device xmrs1 xmrs2 xmrs3 xmrs4
  let const.stack_vds[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds])
  let const.stack_vdsat[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let const.stack_id[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8[id])
  let n = n + 1
end
foreach device xmrc xmbd
  let const.stack_vds[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let const.stack_vdsat[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let const.stack_id[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[id])
  let n = n + 1
end
foreach device xmd xmnr xmnb
  let const.stack_vds[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds])
  let const.stack_vdsat[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let const.stack_id[$&n] = abs(@m.xdut.xbias.{$device}.msky130_fd_pr__nfet_01v8[id])
  let n = n + 1
end
setplot new
let number = vector(n)
let vds = const.stack_vds[0,n-1]
let vdsat = const.stack_vdsat[0,n-1]
let id = const.stack_id[0,n-1]
wrdata noise_stack.txt vds vdsat id

* EACH ELEMENT'S OWN CURRENT
* The probes above took each cell's current from its cascode, which carries the whole
* cell whichever side it is steered to, so no sweep is needed.
setplot new
let element = vector(66)
let current = const.element_current
wrdata noise_elements.txt current

* OUTPUT NOISE OF IOUTN
noise v(IOUTN) izn lin 1 10meg 10meg
wrdata noise_current_n.txt inoise_spectrum onoise_spectrum

.endc
.end
