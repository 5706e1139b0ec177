array operating point and output noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/unit_cell.spice
.include ../../build/netlist/half_cell.spice
.include ../../build/netlist/quarter_cell.spice
.include ../../build/netlist/bias_gen.spice
.include ../../spice/unit_array.spice
.temp 27
.options sparse

.param vdda=1.8 vddd=1.8

* SUPPLIES
vdda VDDA 0 {vdda}
vddd VDDD 0 {vddd}

* IREF FROM A BENCH SUPPLY
* 83.2 kohm from 3.3 V gives 31.25 uA into a 0.7 V pin.
vbench BENCH 0 3.3
rref BENCH IREF 83.2k

xbias VDDA 0 IREF VBP VBC bias_gen

* CONTROLS, PTR = 0 FROZEN
* The mid group (subarrays 1 to 4) is on at codes 128 and 255, the top group (units 0 to 6 of
* subarray 0, subarrays 5 to 7 and both LSB cells) only at 255. Unit 7 of subarray 0 stays on IOUTN.
vgp_mid gp_mid 0 0
vgn_mid gn_mid 0 {vddd}
vgp_top gp_top 0 {vddd}
vgn_top gn_top 0 0

xarray VDDA VBP VBC
+ gp_top gp_top gp_top gp_top gp_top gp_top gp_top VDDD gp_mid gp_mid gp_mid
+ gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid
+ gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid
+ gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_mid gp_top gp_top gp_top gp_top
+ gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top
+ gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top gp_top
+ gn_top gn_top gn_top gn_top gn_top gn_top gn_top 0 gn_mid gn_mid gn_mid
+ gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid
+ gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid
+ gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_mid gn_top gn_top gn_top gn_top
+ gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top
+ gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top gn_top
+ OUTP OUTN unit_array

* LOADS
rloadp OUTP 0 50 noisy=0
rloadn OUTN 0 50 noisy=0
cpadp OUTP 0 2p
cpadn OUTN 0 2p
itest 0 OUTP dc 0 ac 1

.control
set num_threads=1
let vhigh = 0

foreach code 128 255
  if $code = 255
    alter vgp_top dc = 0
    alter vgn_top dc = $&vhigh
  end
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "ERROR: no operating point at code $code"
    quit 1
  end
  let vhigh = v(vddd)
  let ioutp = v(outp) / 50
  let ioutn = v(outn) / 50
  let iunit = abs(@m.xarray.xu8.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "code $code: IOUTP $&ioutp A ($&v(outp) V), IOUTN $&ioutn A ($&v(outn) V), unit xu8 $&iunit A"
  echo "code $code: VBP $&v(vbp) V, VBC $&v(vbc) V, IREF pin $&v(iref) V"

* Least Vds - Vdsat over the source, cascode and on switch of every cell and over the bias
  let worst = 10
  set worstname = none
  let k = 0
  while k < 66
    set idx = "$&k"
    set cell = "xu{$idx}"
    if k = 64
      set cell = xquarter
    end
    if k = 65
      set cell = xhalf
    end
    let ms = @m.xarray.{$cell}.xms1.msky130_fd_pr__pfet_01v8[vds] - @m.xarray.{$cell}.xms1.msky130_fd_pr__pfet_01v8[vdsat]
    let mc = @m.xarray.{$cell}.xmc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xarray.{$cell}.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let mp = @m.xarray.{$cell}.xmp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xarray.{$cell}.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let mn = @m.xarray.{$cell}.xmn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xarray.{$cell}.xmn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let ip = abs(@m.xarray.{$cell}.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
    let in = abs(@m.xarray.{$cell}.xmn.msky130_fd_pr__pfet_01v8_lvt[id])
    if ms < worst
      let worst = ms
      set worstname = "{$cell} source"
    end
    if mc < worst
      let worst = mc
      set worstname = "{$cell} cascode"
    end
    if ip > in
      if mp < worst
        let worst = mp
        set worstname = "{$cell} switch to IOUTP"
      end
    else
      if mn < worst
        let worst = mn
        set worstname = "{$cell} switch to IOUTN"
      end
    end
    let k = k + 1
  end
  let mrs = @m.xbias.xmrs1.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xmrs1.msky130_fd_pr__pfet_01v8[vdsat]
  let mrc = @m.xbias.xmrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let mnr = @m.xbias.xmnr.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnr.msky130_fd_pr__nfet_01v8[vdsat]
  let mnb = @m.xbias.xmnb.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
  if mrs < worst
    let worst = mrs
    set worstname = "replica source"
  end
  if mrc < worst
    let worst = mrc
    set worstname = "replica cascode"
  end
  if mnr < worst
    let worst = mnr
    set worstname = "replica sink"
  end
  if mnb < worst
    let worst = mnb
    set worstname = "cascode bias sink"
  end
  echo "code $code: least Vds - Vdsat $&worst V ($worstname), sinks $&mnr V and $&mnb V"
end

* NOISE AT CODE 128
* itest is the noise input, so inoise_spectrum is the output noise current (onoise over |Z_out|).
alter vgp_top dc = $&vhigh
alter vgn_top dc = 0
noise v(outp) itest lin 1 10meg 10meg
let inoise = inoise_spectrum
let vnoise = onoise_spectrum
echo "noise at 10 MHz, code 128: IOUTP $&inoise A/rtHz, $&vnoise V/rtHz"
noise v(vbp) itest lin 1 10meg 10meg
let vnoise = onoise_spectrum
echo "noise at 10 MHz, code 128: VBP $&vnoise V/rtHz"
noise v(vbc) itest lin 1 10meg 10meg
let vnoise = onoise_spectrum
echo "noise at 10 MHz, code 128: VBC $&vnoise V/rtHz"

* OUTPUT IMPEDANCE AT CODE 128
* 32 units are on IOUTP, and the load is taken out to leave the array.
ac lin 1 1 1
let zout = mag(v(outp))
let runit = 32 / (1 / zout - 1 / 50)
echo "IOUTP impedance at 1 Hz: $&zout ohm, $&runit ohm a unit"
ac lin 1 10meg 10meg
let zout = mag(v(outp))
echo "IOUTP impedance at 10 MHz: $&zout ohm"
quit 0
.endc
.end
