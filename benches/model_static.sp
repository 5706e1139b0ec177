* caddis-nest model bench, static part: tester code set at every pointer and the agreement codes
* The array and the bias generator alone, with their gates at the rails that the transparent
* latches give at DC, so that each point solves the array without the drivers.
* Sparse, because KLU returned one point of 57 A at ss_cold with a mismatch seed

.include "$ROOT/benches/frozen_decoder.spice"
.include "$ROOT/benches/sweep_mode.spice"

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
.nodeset v(vbp)={vdd - 1.32} v(vbc)={vdd - 1.19}

* reference current from a bench source of 10 Mohm output resistance
iref 0 IREF 31.25u
riref IREF 0 10Meg

* LOADS
vmp IOUTP XP 0
rlp XP 0 50 noisy=0
vmn IOUTN XN 0
rln XN 0 50 noisy=0

xbias VDDA 0 IREF VBP VBC bias_gen
xarray VDDA VBP VBC GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17
+ GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35 GP36
+ GP37 GP38 GP39 GP40 GP41 GP42 GP43 GP44 GP45 GP46 GP47 GP48 GP49 GP50 GP51 GP52 GP53 GP54 GP55
+ GP56 GP57 GP58 GP59 GP60 GP61 GP62 GP63 GP64 GP65 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10
+ GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29
+ GN30 GN31 GN32 GN33 GN34 GN35 GN36 GN37 GN38 GN39 GN40 GN41 GN42 GN43 GN44 GN45 GN46 GN47 GN48
+ GN49 GN50 GN51 GN52 GN53 GN54 GN55 GN56 GN57 GN58 GN59 GN60 GN61 GN62 GN63 GN64 GN65 IOUTP IOUTN
+ unit_array

* GATES
xdec VDDD CODE PTR SEL D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20
+ D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44
+ D45 D46 D47 D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 D63 D64 D65 frozen_decoder
bgp0 GP0 0 v = v(VDDD) - v(D0)
bgn0 GN0 0 v = v(D0)
bgp1 GP1 0 v = v(VDDD) - v(D1)
bgn1 GN1 0 v = v(D1)
bgp2 GP2 0 v = v(VDDD) - v(D2)
bgn2 GN2 0 v = v(D2)
bgp3 GP3 0 v = v(VDDD) - v(D3)
bgn3 GN3 0 v = v(D3)
bgp4 GP4 0 v = v(VDDD) - v(D4)
bgn4 GN4 0 v = v(D4)
bgp5 GP5 0 v = v(VDDD) - v(D5)
bgn5 GN5 0 v = v(D5)
bgp6 GP6 0 v = v(VDDD) - v(D6)
bgn6 GN6 0 v = v(D6)
bgp7 GP7 0 v = v(VDDD) - v(D7)
bgn7 GN7 0 v = v(D7)
bgp8 GP8 0 v = v(VDDD) - v(D8)
bgn8 GN8 0 v = v(D8)
bgp9 GP9 0 v = v(VDDD) - v(D9)
bgn9 GN9 0 v = v(D9)
bgp10 GP10 0 v = v(VDDD) - v(D10)
bgn10 GN10 0 v = v(D10)
bgp11 GP11 0 v = v(VDDD) - v(D11)
bgn11 GN11 0 v = v(D11)
bgp12 GP12 0 v = v(VDDD) - v(D12)
bgn12 GN12 0 v = v(D12)
bgp13 GP13 0 v = v(VDDD) - v(D13)
bgn13 GN13 0 v = v(D13)
bgp14 GP14 0 v = v(VDDD) - v(D14)
bgn14 GN14 0 v = v(D14)
bgp15 GP15 0 v = v(VDDD) - v(D15)
bgn15 GN15 0 v = v(D15)
bgp16 GP16 0 v = v(VDDD) - v(D16)
bgn16 GN16 0 v = v(D16)
bgp17 GP17 0 v = v(VDDD) - v(D17)
bgn17 GN17 0 v = v(D17)
bgp18 GP18 0 v = v(VDDD) - v(D18)
bgn18 GN18 0 v = v(D18)
bgp19 GP19 0 v = v(VDDD) - v(D19)
bgn19 GN19 0 v = v(D19)
bgp20 GP20 0 v = v(VDDD) - v(D20)
bgn20 GN20 0 v = v(D20)
bgp21 GP21 0 v = v(VDDD) - v(D21)
bgn21 GN21 0 v = v(D21)
bgp22 GP22 0 v = v(VDDD) - v(D22)
bgn22 GN22 0 v = v(D22)
bgp23 GP23 0 v = v(VDDD) - v(D23)
bgn23 GN23 0 v = v(D23)
bgp24 GP24 0 v = v(VDDD) - v(D24)
bgn24 GN24 0 v = v(D24)
bgp25 GP25 0 v = v(VDDD) - v(D25)
bgn25 GN25 0 v = v(D25)
bgp26 GP26 0 v = v(VDDD) - v(D26)
bgn26 GN26 0 v = v(D26)
bgp27 GP27 0 v = v(VDDD) - v(D27)
bgn27 GN27 0 v = v(D27)
bgp28 GP28 0 v = v(VDDD) - v(D28)
bgn28 GN28 0 v = v(D28)
bgp29 GP29 0 v = v(VDDD) - v(D29)
bgn29 GN29 0 v = v(D29)
bgp30 GP30 0 v = v(VDDD) - v(D30)
bgn30 GN30 0 v = v(D30)
bgp31 GP31 0 v = v(VDDD) - v(D31)
bgn31 GN31 0 v = v(D31)
bgp32 GP32 0 v = v(VDDD) - v(D32)
bgn32 GN32 0 v = v(D32)
bgp33 GP33 0 v = v(VDDD) - v(D33)
bgn33 GN33 0 v = v(D33)
bgp34 GP34 0 v = v(VDDD) - v(D34)
bgn34 GN34 0 v = v(D34)
bgp35 GP35 0 v = v(VDDD) - v(D35)
bgn35 GN35 0 v = v(D35)
bgp36 GP36 0 v = v(VDDD) - v(D36)
bgn36 GN36 0 v = v(D36)
bgp37 GP37 0 v = v(VDDD) - v(D37)
bgn37 GN37 0 v = v(D37)
bgp38 GP38 0 v = v(VDDD) - v(D38)
bgn38 GN38 0 v = v(D38)
bgp39 GP39 0 v = v(VDDD) - v(D39)
bgn39 GN39 0 v = v(D39)
bgp40 GP40 0 v = v(VDDD) - v(D40)
bgn40 GN40 0 v = v(D40)
bgp41 GP41 0 v = v(VDDD) - v(D41)
bgn41 GN41 0 v = v(D41)
bgp42 GP42 0 v = v(VDDD) - v(D42)
bgn42 GN42 0 v = v(D42)
bgp43 GP43 0 v = v(VDDD) - v(D43)
bgn43 GN43 0 v = v(D43)
bgp44 GP44 0 v = v(VDDD) - v(D44)
bgn44 GN44 0 v = v(D44)
bgp45 GP45 0 v = v(VDDD) - v(D45)
bgn45 GN45 0 v = v(D45)
bgp46 GP46 0 v = v(VDDD) - v(D46)
bgn46 GN46 0 v = v(D46)
bgp47 GP47 0 v = v(VDDD) - v(D47)
bgn47 GN47 0 v = v(D47)
bgp48 GP48 0 v = v(VDDD) - v(D48)
bgn48 GN48 0 v = v(D48)
bgp49 GP49 0 v = v(VDDD) - v(D49)
bgn49 GN49 0 v = v(D49)
bgp50 GP50 0 v = v(VDDD) - v(D50)
bgn50 GN50 0 v = v(D50)
bgp51 GP51 0 v = v(VDDD) - v(D51)
bgn51 GN51 0 v = v(D51)
bgp52 GP52 0 v = v(VDDD) - v(D52)
bgn52 GN52 0 v = v(D52)
bgp53 GP53 0 v = v(VDDD) - v(D53)
bgn53 GN53 0 v = v(D53)
bgp54 GP54 0 v = v(VDDD) - v(D54)
bgn54 GN54 0 v = v(D54)
bgp55 GP55 0 v = v(VDDD) - v(D55)
bgn55 GN55 0 v = v(D55)
bgp56 GP56 0 v = v(VDDD) - v(D56)
bgn56 GN56 0 v = v(D56)
bgp57 GP57 0 v = v(VDDD) - v(D57)
bgn57 GN57 0 v = v(D57)
bgp58 GP58 0 v = v(VDDD) - v(D58)
bgn58 GN58 0 v = v(D58)
bgp59 GP59 0 v = v(VDDD) - v(D59)
bgn59 GN59 0 v = v(D59)
bgp60 GP60 0 v = v(VDDD) - v(D60)
bgn60 GN60 0 v = v(D60)
bgp61 GP61 0 v = v(VDDD) - v(D61)
bgn61 GN61 0 v = v(D61)
bgp62 GP62 0 v = v(VDDD) - v(D62)
bgn62 GN62 0 v = v(D62)
bgp63 GP63 0 v = v(VDDD) - v(D63)
bgn63 GN63 0 v = v(D63)
bgp64 GP64 0 v = v(VDDD) - v(D64)
bgn64 GN64 0 v = v(D64)
bgp65 GP65 0 v = v(VDDD) - v(D65)
bgn65 GN65 0 v = v(D65)

* CODES
* Index 0 to 135 is the tester code set {0, 1, 2, 4, 8, ..., 28, 32, 64, ..., 224} at pointers 0 to 7,
* 17 codes a pointer. Index 136 to 199 is code 4k + 3 at pointer 0, which the procedure never reads.
vidx IDX 0 0
bptr PTR 0 v = v(IDX) < 135.5 ? floor((v(IDX) + 0.01) / 17) : 0
bcode CODE 0 v = v(IDX) < 135.5 ? pwl(v(IDX) - 17 * floor((v(IDX) + 0.01) / 17), 0,0, 1,1, 2,2, 3,4, 4,8,
+ 5,12, 6,16, 7,20, 8,24, 9,28, 10,32, 11,64, 12,96, 13,128, 14,160, 15,192, 16,224) : 4 * (v(IDX) - 136) + 3
vsel SEL 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vidx 0 199 1
let code = v(code)
let pointer = v(ptr)
let current_p = i(vmp)
let current_n = i(vmn)
let voltage_p = v(ioutp)
let voltage_n = v(ioutn)
wrdata model_static.txt code pointer current_p current_n voltage_p voltage_n
.endc
.end
