dem_encoder through d_cosim, reset, frozen at ptr = 3, then DEM running

.param vddd = 1.8
.param period = 10n

* STIMULUS
* Inputs move 4 ns ahead of each falling clk edge (5 ns, 15 ns, ...).
vclk clk 0 pulse(0 {vddd} 0 100p 100p {period/2 - 100p} {period})
vrst rst_n 0 pwl(0 0 21n 0 21.1n {vddd})
vfreeze freeze 0 pwl(0 {vddd} 91n {vddd} 91.1n 0)
vptr2 ptr2 0 0
vptr1 ptr1 0 {vddd}
vptr0 ptr0 0 {vddd}
vcode7 code7 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 41n {vddd} 41.1n 0 51n 0 51.1n {vddd} 61n {vddd} 61.1n 0 71n 0 71.1n {vddd} 81n {vddd} 81.1n 0)
vcode6 code6 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 51n {vddd} 51.1n 0 71n 0 71.1n {vddd} 81n {vddd} 81.1n 0 91n 0 91.1n {vddd})
vcode5 code5 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 41n {vddd} 41.1n 0 51n 0 51.1n {vddd} 81n {vddd} 81.1n 0 91n 0 91.1n {vddd})
vcode4 code4 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 51n {vddd} 51.1n 0 81n 0 81.1n {vddd} 91n {vddd} 91.1n 0)
vcode3 code3 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 51n {vddd} 51.1n 0 81n 0 81.1n {vddd})
vcode2 code2 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 41n {vddd} 41.1n 0 51n 0 51.1n {vddd} 61n {vddd} 61.1n 0 81n 0 81.1n {vddd})
vcode1 code1 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 71n {vddd} 71.1n 0 81n 0 81.1n {vddd} 91n {vddd} 91.1n 0)
vcode0 code0 0 pwl(0 {vddd} 21n {vddd} 21.1n 0 31n 0 31.1n {vddd} 51n {vddd} 51.1n 0 61n 0 61.1n {vddd} 71n {vddd} 71.1n 0 81n 0 81.1n {vddd})

* INPUT BRIDGES
.model input_bridge adc_bridge (in_low = {vddd/2} in_high = {vddd/2} rise_delay = 10p fall_delay = 10p)
ain [clk rst_n code7 code6 code5 code4 code3 code2 code1 code0 freeze ptr2 ptr1 ptr0]
+ [clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d ptr0_d]
+ input_bridge

* ENCODER
* Both vector lists run from the most significant bit down.
.model dem_encoder d_cosim (simulation = "build/dem_encoder_cosim.so" delay = 0.3n)
adut [clk_d rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d freeze_d ptr2_d ptr1_d ptr0_d]
+ [dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55
+ dout54 dout53 dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44
+ dout43 dout42 dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33
+ dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22
+ dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ null dem_encoder

* OUTPUT BRIDGES AND LOADS
.model drive_bridge dac_bridge (out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+ input_load = 1f t_rise = 100p t_fall = 100p)
adrive [dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55
+ dout54 dout53 dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44
+ dout43 dout42 dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33
+ dout32 dout31 dout30 dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22
+ dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [drive65 drive64 drive63 drive62 drive61 drive60 drive59 drive58 drive57 drive56 drive55
+ drive54 drive53 drive52 drive51 drive50 drive49 drive48 drive47 drive46 drive45 drive44
+ drive43 drive42 drive41 drive40 drive39 drive38 drive37 drive36 drive35 drive34 drive33
+ drive32 drive31 drive30 drive29 drive28 drive27 drive26 drive25 drive24 drive23 drive22
+ drive21 drive20 drive19 drive18 drive17 drive16 drive15 drive14 drive13 drive12 drive11
+ drive10 drive9 drive8 drive7 drive6 drive5 drive4 drive3 drive2 drive1 drive0] drive_bridge

.subckt rc_load in out
* register drive and latch input
r1 in out 1k
c1 out 0 20f
.ends

xload0 drive0 out0 rc_load
xload1 drive1 out1 rc_load
xload2 drive2 out2 rc_load
xload3 drive3 out3 rc_load
xload4 drive4 out4 rc_load
xload5 drive5 out5 rc_load
xload6 drive6 out6 rc_load
xload7 drive7 out7 rc_load
xload8 drive8 out8 rc_load
xload9 drive9 out9 rc_load
xload10 drive10 out10 rc_load
xload11 drive11 out11 rc_load
xload12 drive12 out12 rc_load
xload13 drive13 out13 rc_load
xload14 drive14 out14 rc_load
xload15 drive15 out15 rc_load
xload16 drive16 out16 rc_load
xload17 drive17 out17 rc_load
xload18 drive18 out18 rc_load
xload19 drive19 out19 rc_load
xload20 drive20 out20 rc_load
xload21 drive21 out21 rc_load
xload22 drive22 out22 rc_load
xload23 drive23 out23 rc_load
xload24 drive24 out24 rc_load
xload25 drive25 out25 rc_load
xload26 drive26 out26 rc_load
xload27 drive27 out27 rc_load
xload28 drive28 out28 rc_load
xload29 drive29 out29 rc_load
xload30 drive30 out30 rc_load
xload31 drive31 out31 rc_load
xload32 drive32 out32 rc_load
xload33 drive33 out33 rc_load
xload34 drive34 out34 rc_load
xload35 drive35 out35 rc_load
xload36 drive36 out36 rc_load
xload37 drive37 out37 rc_load
xload38 drive38 out38 rc_load
xload39 drive39 out39 rc_load
xload40 drive40 out40 rc_load
xload41 drive41 out41 rc_load
xload42 drive42 out42 rc_load
xload43 drive43 out43 rc_load
xload44 drive44 out44 rc_load
xload45 drive45 out45 rc_load
xload46 drive46 out46 rc_load
xload47 drive47 out47 rc_load
xload48 drive48 out48 rc_load
xload49 drive49 out49 rc_load
xload50 drive50 out50 rc_load
xload51 drive51 out51 rc_load
xload52 drive52 out52 rc_load
xload53 drive53 out53 rc_load
xload54 drive54 out54 rc_load
xload55 drive55 out55 rc_load
xload56 drive56 out56 rc_load
xload57 drive57 out57 rc_load
xload58 drive58 out58 rc_load
xload59 drive59 out59 rc_load
xload60 drive60 out60 rc_load
xload61 drive61 out61 rc_load
xload62 drive62 out62 rc_load
xload63 drive63 out63 rc_load
xload64 drive64 out64 rc_load
xload65 drive65 out65 rc_load

.options noinit
.save v(clk) out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31
+ out32 out33 out34 out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45 out46 out47
+ out48 out49 out50 out51 out52 out53 out54 out55 out56 out57 out58 out59 out60 out61 out62 out63
+ out64 out65

.control
set num_threads=1
tran 10p 190n 0 20p

linearize

* CLOCK TO OUTPUT
* out0 rises after the falling edge at 35 ns (code 0 to 255).
meas tran clk_to_out trig v(clk) val={0.9} fall=4 targ v(out0) val={0.9} rise=1
let clk_to_out_ps = clk_to_out * 1e12
echo clk to out0 $&clk_to_out_ps ps

* SAMPLES
* Mode 0 is reset, 1 is frozen with ptr = 3, 2 is DEM running.
compose sample_time values 14n 24n 34n 44n 54n 64n 74n 84n 94n 104n 114n 124n 134n 144n 154n 164n 174n 184n
compose sample_code values 0 0 0 255 91 166 35 224 31 109 109 109 109 109 109 109 109 109
compose sample_mode values 0 0 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2
let step = 10p
let ptr = 3
let vth = 0.9
let passed = 0
let failed = 0
let pointer_changes = 0
let previous_pointer = -1
let lsb_level = vector(2)
let unit_level = vector(64)

echo
echo time, code, mode, units of subarrays 0 to 7 (unit 0 first), half, quarter, p, r, result
let n = 0
while n < length(sample_time)
  let t = sample_time[n]
  let code = sample_code[n]
  let mode = sample_mode[n]
  let index = floor(t / step + 0.5)

  * levels and IOUTP weight
  let units_on = 0
  let i = 0
  while i < 64
    let unit_level[i] = v(out$&i)[index] gt vth
    let units_on = units_on + unit_level[i]
    let i = i + 1
  end
  let lsb_level[0] = v(out64)[index] gt vth
  let lsb_level[1] = v(out65)[index] gt vth
  let weight = 4 * units_on + 2 * lsb_level[1] + lsb_level[0]
  let expected_weight = code * (mode ne 0)
  let errors = weight ne expected_weight

  let msb = floor(code / 32)
  let ulsb = floor(code / 4) % 8
  let lsb_errors = (lsb_level[1] ne (floor(code / 2) % 2)) + (lsb_level[0] ne (code % 2))
  let errors = errors + lsb_errors * (mode ne 0)

  * pointed subarray, found from its unit 7 being off while unit 0 is on
  let pointer = -1
  if mode eq 1
    let pointer = ptr
  end
  if mode eq 2
    let s = 0
    while s < 8
      if (unit_level[8*s] eq 1) and (unit_level[8*s + 7] eq 0)
        let pointer = s
      end
      let s = s + 1
    end
  end

  * ring around the pointed subarray, rotation from the start of the lit arc
  let rotation = -1
  let arc_starts = 0
  let lit = vector(7)
  if pointer ge 0
    let j = 0
    while j < 7
      let s = (pointer + 1 + j) % 8
      let lit[j] = unit_level[8*s]
      let j = j + 1
    end
    let j = 0
    while j < 7
      if (lit[j] eq 1) and (lit[(j + 6) % 7] eq 0)
        let arc_starts = arc_starts + 1
        let rotation = j
      end
      let j = j + 1
    end
    if (msb eq 0) or (msb eq 7)
      let rotation = 0
      let arc_starts = 1
    end
    let errors = errors + (mean(lit) * 7 ne msb) + (arc_starts ne 1)
  end
  if mode eq 1
    let errors = errors + (rotation ne 0)
  end
  if (mode eq 2) and (pointer lt 0)
    let errors = errors + 1
  end

  * unit by unit against the ring mapping
  let s = 0
  while s < 8
    let k = 0
    while k < 8
      let expected = 0
      if (mode ne 0) and (pointer ge 0)
        if s eq pointer
          let expected = (k lt 7) * (k lt ulsb)
        else
          let expected = lit[(s - pointer - 1 + 8) % 8]
        end
      end
      let errors = errors + (unit_level[8*s + k] ne expected)
      let k = k + 1
    end
    let s = s + 1
  end

  if mode eq 2
    if (previous_pointer ge 0) and (pointer ne previous_pointer)
      let pointer_changes = pointer_changes + 1
    end
    let previous_pointer = pointer
  end

  * report line
  set row = ""
  let s = 0
  while s < 8
    set group = ""
    let k = 0
    while k < 8
      let level = unit_level[8*s + k]
      set group = "$group$&level"
      let k = k + 1
    end
    set row = "$row $group"
    let s = s + 1
  end
  let half = lsb_level[1]
  let quarter = lsb_level[0]
  let tns = t * 1e9
  if errors eq 0
    set verdict = "ok"
    let passed = passed + 1
  else
    set verdict = "fail"
    let failed = failed + 1
  end
  echo $&tns ns $&code $&mode $row  $&half $&quarter  $&pointer $&rotation  $verdict
  let n = n + 1
end

echo
echo pointer moved on $&pointer_changes of 8 DEM clocks
if pointer_changes lt 1
  let failed = failed + 1
end
echo "$&passed passed, $&failed failed"
.endc

.end
