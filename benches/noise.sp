* caddis-nest noise: operating point and output noise at 10 MHz, code 128
.include "$ROOT/spice/caddis_nest.spice"
.include "$ROOT/spice/clock_tree.spice"
.include "$ROOT/spice/unit_array.spice"
.include "$ROOT/benches/frozen_decoder.spice"
.include "$ROOT/benches/harness.spice"
.include "$ROOT/benches/static_drive.spice"

vcode CODE 0 128
vptr PTR 0 0
vsel SEL 0 -1

* test current for the output impedance, zero at DC
iz 0 IOUTP dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* OPERATING POINT
let vbc = v(xdut.vbc)
echo "vbc_v = $&vbc"

* STACK AND BIAS DEVICES
* |Vds|, |Vdsat| and |Id| of every source segment, cascode and switch, and of the bias devices
setplot const
let stack_vds = vector(700)
let stack_vdsat = vector(700)
let stack_id = vector(700)
let n = 0
foreach cell xu0 xu1 xu2 xu3 xu4 xu5 xu6 xu7 xu8 xu9 xu10 xu11 xu12 xu13 xu14 xu15 xu16 xu17 xu18 xu19 xu20 xu21 xu22 xu23 xu24 xu25 xu26 xu27 xu28 xu29 xu30 xu31 xu32 xu33 xu34 xu35 xu36 xu37 xu38 xu39 xu40 xu41 xu42 xu43 xu44 xu45 xu46 xu47 xu48 xu49 xu50 xu51 xu52 xu53 xu54 xu55 xu56 xu57 xu58 xu59 xu60 xu61 xu62 xu63
  foreach device xms1 xms2 xms3 xms4
    let const.stack_vds[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds])
    let const.stack_vdsat[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    let const.stack_id[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[id])
    let n = n + 1
  end
end
foreach cell xu0 xu1 xu2 xu3 xu4 xu5 xu6 xu7 xu8 xu9 xu10 xu11 xu12 xu13 xu14 xu15 xu16 xu17 xu18 xu19 xu20 xu21 xu22 xu23 xu24 xu25 xu26 xu27 xu28 xu29 xu30 xu31 xu32 xu33 xu34 xu35 xu36 xu37 xu38 xu39 xu40 xu41 xu42 xu43 xu44 xu45 xu46 xu47 xu48 xu49 xu50 xu51 xu52 xu53 xu54 xu55 xu56 xu57 xu58 xu59 xu60 xu61 xu62 xu63
  foreach device xmc xmp xmn
    let const.stack_vds[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let const.stack_vdsat[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let const.stack_id[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[id])
    let n = n + 1
  end
end
foreach cell xhalf
  foreach device xms1 xms2
    let const.stack_vds[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds])
    let const.stack_vdsat[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    let const.stack_id[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[id])
    let n = n + 1
  end
end
foreach cell xhalf
  foreach device xmc xmp xmn
    let const.stack_vds[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let const.stack_vdsat[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let const.stack_id[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[id])
    let n = n + 1
  end
end
foreach cell xquarter
  foreach device xms1
    let const.stack_vds[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vds])
    let const.stack_vdsat[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    let const.stack_id[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8[id])
    let n = n + 1
  end
end
foreach cell xquarter
  foreach device xmc xmp xmn
    let const.stack_vds[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let const.stack_vdsat[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let const.stack_id[$&n] = abs(@m.xdut.xarray.{$cell}.{$device}.msky130_fd_pr__pfet_01v8_lvt[id])
    let n = n + 1
  end
end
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

* NOISE AND OUTPUT IMPEDANCE
noise v(IOUTP) iz lin 1 10meg 10meg
wrdata noise_voltage.txt onoise_spectrum
ac lin 1 10meg 10meg
let zout = mag(v(ioutp))
wrdata noise_zout.txt zout
.endc
.end
