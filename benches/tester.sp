* caddis-nest tester: production tester code set at every pointer, then each element alone
* KLU, because Sparse 1.3 spends most of the run factoring a matrix of this size
.option klu

.include "$ROOT/spice/caddis_nest.spice"
.include "$ROOT/spice/clock_tree.spice"
.include "$ROOT/spice/unit_array.spice"
.include "$ROOT/benches/frozen_decoder.spice"
.include "$ROOT/benches/harness.spice"
.include "$ROOT/benches/static_drive.spice"
.include "$ROOT/build/driver_nodeset.spice"

* tester code set {0, 1, 2, 4, 8, ..., 28, 32, 64, ..., 224} indexed 0 to 16
vidx IDX 0 0
bcode CODE 0 v = pwl(v(IDX), 0,0, 1,1, 2,2, 3,4, 4,8, 5,12, 6,16, 7,20, 8,24, 9,28, 10,32, 11,64,
+ 12,96, 13,128, 14,160, 15,192, 16,224)
vptr PTR 0 0
vsel SEL 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TESTER READINGS
dc vidx 0 16 1 vptr 0 7 1
let code = v(code)
let pointer = v(ptr)
let current_p = i(vmp)
let vout = v(ioutp)
wrdata tester_readings.txt code pointer current_p

* HOLD VOLTAGES
* each element is held at the mean output voltage of the two readings that recover it
let holds = vector(66)
let j = 0
while j < 64
  let s = floor(j / 8)
  let k = j - 8 * s
  if k < 7
    let lower = 0
    if k > 0
      let lower = 2 + k
    end
    let holds[$&j] = (vout[17 * s + lower] + vout[17 * s + 3 + k]) / 2
  else
    let p = s - 1
    if p < 0
      let p = 7
    end
    let holds[$&j] = (vout[17 * p] + vout[17 * p + 10]) / 2
  end
  let j = j + 1
end
let holds[64] = (vout[0] + vout[1]) / 2
let holds[65] = (vout[0] + vout[2]) / 2

* EACH ELEMENT ALONE
* the load is cut to 1 mohm and its far end held at the tester's voltage
set dcplot = $curplot
setplot const
let holds = {$dcplot}.holds
let alone = vector(66)
let idle = vector(66)
alter rlp = 1m
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65
  let hold = const.holds[$j]
  alter vhp dc = $&hold
  alter vsel dc = $j
  op
  let const.alone[$j] = i(vmp)
  alter vsel dc = 66
  op
  let const.idle[$j] = i(vmp)
end
setplot new
let number = vector(66)
setscale number
let element = const.alone - const.idle
let hold_voltage = const.holds + 0
wrdata tester_elements.txt element hold_voltage
.endc
.end
