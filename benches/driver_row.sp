* caddis-nest driver row alone, its clock tree from the CLK pin and its switch pairs as the load
* KLU, because Sparse 1.3 spent minutes on the operating point of the row's extraction with
* resistance (then 114 thousand resistors)
.option klu
.option rshunt=1e12

.include "$ROOT/spice/unit_array.spice"
.include "$ROOT/build/netlist/unit_cell.spice"
.include "$ROOT/build/netlist/half_cell.spice"
.include "$ROOT/build/netlist/quarter_cell.spice"
.include "$ROOT/build/netlist/bias_gen.spice"

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* BIAS
.nodeset v(VBP)={vdd - 1.32} v(VBC)={vdd - 1.19}
iref 0 IREF 31.25u
riref IREF 0 10Meg
ciref IREF 0 1p
xbias VDDA 0 IREF VBP VBC bias_gen

* LOAD
* the array's schematic: every switch pair with its cascode and source, into the pads
xarray VDDA VBP VBC GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17
+ GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35 GP36 GP37
+ GP38 GP39 GP40 GP41 GP42 GP43 GP44 GP45 GP46 GP47 GP48 GP49 GP50 GP51 GP52 GP53 GP54 GP55 GP56 GP57
+ GP58 GP59 GP60 GP61 GP62 GP63 GP64 GP65 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13
+ GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31 GN32 GN33
+ GN34 GN35 GN36 GN37 GN38 GN39 GN40 GN41 GN42 GN43 GN44 GN45 GN46 GN47 GN48 GN49 GN50 GN51 GN52 GN53
+ GN54 GN55 GN56 GN57 GN58 GN59 GN60 GN61 GN62 GN63 GN64 GN65 IOUTP IOUTN unit_array
rlp IOUTP 0 50
clp IOUTP 0 2p
rln IOUTN 0 50
cln IOUTN 0 2p
cleaf LEAF 0 5f

xrow VDDD 0 CLK LEAF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21
+ D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45
+ D46 D47 D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 D63 D64 D65 GP0 GP1 GP2 GP3
+ GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20 GP21 GP22 GP23 GP24
+ GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35 GP36 GP37 GP38 GP39 GP40 GP41 GP42 GP43 GP44
+ GP45 GP46 GP47 GP48 GP49 GP50 GP51 GP52 GP53 GP54 GP55 GP56 GP57 GP58 GP59 GP60 GP61 GP62 GP63 GP64
+ GP65 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20
+ GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31 GN32 GN33 GN34 GN35 GN36 GN37 GN38 GN39 GN40
+ GN41 GN42 GN43 GN44 GN45 GN46 GN47 GN48 GN49 GN50 GN51 GN52 GN53 GN54 GN55 GN56 GN57 GN58 GN59 GN60
+ GN61 GN62 GN63 GN64 GN65 driver_row

* CLOCK
* starts high so that the latches are transparent at the operating point
vclk CLKS 0 pulse({vddd} 0 5n 100p 100p 4.9n 10n)
rclk CLKS CLK 50

* CONTROLS
* Every driver turns on at the rising edge near 10 ns and off near 20 ns, then a quarter of
* them (units 0 and 1 of every subarray) on near 30 ns and off near 40 ns. D moves 1 ns
* after CLK falls, as the encoder's registers launch it, behind 1 kohm.
* ROW STIMULUS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK)
* ROW SAVES
tran 1p 48n 0 200p
* ROW WRITES
.endc
.end
