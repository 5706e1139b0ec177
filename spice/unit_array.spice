.subckt unit_array VDDA VBP VBC GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35 GP36 GP37 GP38 GP39 GP40 GP41 GP42 GP43 GP44 GP45 GP46 GP47 GP48 GP49 GP50 GP51 GP52 GP53 GP54 GP55 GP56 GP57 GP58 GP59 GP60 GP61 GP62 GP63 GP64 GP65
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31 GN32 GN33 GN34 GN35 GN36 GN37 GN38 GN39 GN40 GN41 GN42 GN43 GN44 GN45 GN46 GN47 GN48 GN49 GN50 GN51 GN52 GN53 GN54 GN55 GN56 GN57 GN58 GN59 GN60 GN61 GN62 GN63 GN64 GN65
+ IOUTP IOUTN

* SUBARRAY 0
xu0 VDDA VBP VBC GP0 GN0 IOUTP IOUTN unit_cell
xu1 VDDA VBP VBC GP1 GN1 IOUTP IOUTN unit_cell
xu2 VDDA VBP VBC GP2 GN2 IOUTP IOUTN unit_cell
xu3 VDDA VBP VBC GP3 GN3 IOUTP IOUTN unit_cell
xu4 VDDA VBP VBC GP4 GN4 IOUTP IOUTN unit_cell
xu5 VDDA VBP VBC GP5 GN5 IOUTP IOUTN unit_cell
xu6 VDDA VBP VBC GP6 GN6 IOUTP IOUTN unit_cell
xu7 VDDA VBP VBC GP7 GN7 IOUTP IOUTN unit_cell

* SUBARRAY 1
xu8 VDDA VBP VBC GP8 GN8 IOUTP IOUTN unit_cell
xu9 VDDA VBP VBC GP9 GN9 IOUTP IOUTN unit_cell
xu10 VDDA VBP VBC GP10 GN10 IOUTP IOUTN unit_cell
xu11 VDDA VBP VBC GP11 GN11 IOUTP IOUTN unit_cell
xu12 VDDA VBP VBC GP12 GN12 IOUTP IOUTN unit_cell
xu13 VDDA VBP VBC GP13 GN13 IOUTP IOUTN unit_cell
xu14 VDDA VBP VBC GP14 GN14 IOUTP IOUTN unit_cell
xu15 VDDA VBP VBC GP15 GN15 IOUTP IOUTN unit_cell

* SUBARRAY 2
xu16 VDDA VBP VBC GP16 GN16 IOUTP IOUTN unit_cell
xu17 VDDA VBP VBC GP17 GN17 IOUTP IOUTN unit_cell
xu18 VDDA VBP VBC GP18 GN18 IOUTP IOUTN unit_cell
xu19 VDDA VBP VBC GP19 GN19 IOUTP IOUTN unit_cell
xu20 VDDA VBP VBC GP20 GN20 IOUTP IOUTN unit_cell
xu21 VDDA VBP VBC GP21 GN21 IOUTP IOUTN unit_cell
xu22 VDDA VBP VBC GP22 GN22 IOUTP IOUTN unit_cell
xu23 VDDA VBP VBC GP23 GN23 IOUTP IOUTN unit_cell

* SUBARRAY 3
xu24 VDDA VBP VBC GP24 GN24 IOUTP IOUTN unit_cell
xu25 VDDA VBP VBC GP25 GN25 IOUTP IOUTN unit_cell
xu26 VDDA VBP VBC GP26 GN26 IOUTP IOUTN unit_cell
xu27 VDDA VBP VBC GP27 GN27 IOUTP IOUTN unit_cell
xu28 VDDA VBP VBC GP28 GN28 IOUTP IOUTN unit_cell
xu29 VDDA VBP VBC GP29 GN29 IOUTP IOUTN unit_cell
xu30 VDDA VBP VBC GP30 GN30 IOUTP IOUTN unit_cell
xu31 VDDA VBP VBC GP31 GN31 IOUTP IOUTN unit_cell

* SUBARRAY 4
xu32 VDDA VBP VBC GP32 GN32 IOUTP IOUTN unit_cell
xu33 VDDA VBP VBC GP33 GN33 IOUTP IOUTN unit_cell
xu34 VDDA VBP VBC GP34 GN34 IOUTP IOUTN unit_cell
xu35 VDDA VBP VBC GP35 GN35 IOUTP IOUTN unit_cell
xu36 VDDA VBP VBC GP36 GN36 IOUTP IOUTN unit_cell
xu37 VDDA VBP VBC GP37 GN37 IOUTP IOUTN unit_cell
xu38 VDDA VBP VBC GP38 GN38 IOUTP IOUTN unit_cell
xu39 VDDA VBP VBC GP39 GN39 IOUTP IOUTN unit_cell

* SUBARRAY 5
xu40 VDDA VBP VBC GP40 GN40 IOUTP IOUTN unit_cell
xu41 VDDA VBP VBC GP41 GN41 IOUTP IOUTN unit_cell
xu42 VDDA VBP VBC GP42 GN42 IOUTP IOUTN unit_cell
xu43 VDDA VBP VBC GP43 GN43 IOUTP IOUTN unit_cell
xu44 VDDA VBP VBC GP44 GN44 IOUTP IOUTN unit_cell
xu45 VDDA VBP VBC GP45 GN45 IOUTP IOUTN unit_cell
xu46 VDDA VBP VBC GP46 GN46 IOUTP IOUTN unit_cell
xu47 VDDA VBP VBC GP47 GN47 IOUTP IOUTN unit_cell

* SUBARRAY 6
xu48 VDDA VBP VBC GP48 GN48 IOUTP IOUTN unit_cell
xu49 VDDA VBP VBC GP49 GN49 IOUTP IOUTN unit_cell
xu50 VDDA VBP VBC GP50 GN50 IOUTP IOUTN unit_cell
xu51 VDDA VBP VBC GP51 GN51 IOUTP IOUTN unit_cell
xu52 VDDA VBP VBC GP52 GN52 IOUTP IOUTN unit_cell
xu53 VDDA VBP VBC GP53 GN53 IOUTP IOUTN unit_cell
xu54 VDDA VBP VBC GP54 GN54 IOUTP IOUTN unit_cell
xu55 VDDA VBP VBC GP55 GN55 IOUTP IOUTN unit_cell

* SUBARRAY 7
xu56 VDDA VBP VBC GP56 GN56 IOUTP IOUTN unit_cell
xu57 VDDA VBP VBC GP57 GN57 IOUTP IOUTN unit_cell
xu58 VDDA VBP VBC GP58 GN58 IOUTP IOUTN unit_cell
xu59 VDDA VBP VBC GP59 GN59 IOUTP IOUTN unit_cell
xu60 VDDA VBP VBC GP60 GN60 IOUTP IOUTN unit_cell
xu61 VDDA VBP VBC GP61 GN61 IOUTP IOUTN unit_cell
xu62 VDDA VBP VBC GP62 GN62 IOUTP IOUTN unit_cell
xu63 VDDA VBP VBC GP63 GN63 IOUTP IOUTN unit_cell

* LSB CELLS
xquarter VDDA VBP VBC GP64 GN64 IOUTP IOUTN quarter_cell
xhalf VDDA VBP VBC GP65 GN65 IOUTP IOUTN half_cell

* DUMMY UNITS
* The ring of 44 dummy units comes with the drawn array. Left out here, because with every
* terminal on VDDA they carry nothing and double the parse time of every bench.

* ESTIMATED WIRE LOADS
* Each output bus is taken as 3 mm of metal at 0.13 fF/um, made of eight row trunks of
* 350 um, a 250 um spine and the detours that equalise length per subarray.
cbusp IOUTP VDDA 400f
cbusn IOUTN VDDA 400f
* Output stubs of 20 um, one per switch drain
cstubp0 IOUTP VDDA 2.5f
cstubn0 IOUTN VDDA 2.5f
cstubp1 IOUTP VDDA 2.5f
cstubn1 IOUTN VDDA 2.5f
cstubp2 IOUTP VDDA 2.5f
cstubn2 IOUTN VDDA 2.5f
cstubp3 IOUTP VDDA 2.5f
cstubn3 IOUTN VDDA 2.5f
cstubp4 IOUTP VDDA 2.5f
cstubn4 IOUTN VDDA 2.5f
cstubp5 IOUTP VDDA 2.5f
cstubn5 IOUTN VDDA 2.5f
cstubp6 IOUTP VDDA 2.5f
cstubn6 IOUTN VDDA 2.5f
cstubp7 IOUTP VDDA 2.5f
cstubn7 IOUTN VDDA 2.5f
cstubp8 IOUTP VDDA 2.5f
cstubn8 IOUTN VDDA 2.5f
cstubp9 IOUTP VDDA 2.5f
cstubn9 IOUTN VDDA 2.5f
cstubp10 IOUTP VDDA 2.5f
cstubn10 IOUTN VDDA 2.5f
cstubp11 IOUTP VDDA 2.5f
cstubn11 IOUTN VDDA 2.5f
cstubp12 IOUTP VDDA 2.5f
cstubn12 IOUTN VDDA 2.5f
cstubp13 IOUTP VDDA 2.5f
cstubn13 IOUTN VDDA 2.5f
cstubp14 IOUTP VDDA 2.5f
cstubn14 IOUTN VDDA 2.5f
cstubp15 IOUTP VDDA 2.5f
cstubn15 IOUTN VDDA 2.5f
cstubp16 IOUTP VDDA 2.5f
cstubn16 IOUTN VDDA 2.5f
cstubp17 IOUTP VDDA 2.5f
cstubn17 IOUTN VDDA 2.5f
cstubp18 IOUTP VDDA 2.5f
cstubn18 IOUTN VDDA 2.5f
cstubp19 IOUTP VDDA 2.5f
cstubn19 IOUTN VDDA 2.5f
cstubp20 IOUTP VDDA 2.5f
cstubn20 IOUTN VDDA 2.5f
cstubp21 IOUTP VDDA 2.5f
cstubn21 IOUTN VDDA 2.5f
cstubp22 IOUTP VDDA 2.5f
cstubn22 IOUTN VDDA 2.5f
cstubp23 IOUTP VDDA 2.5f
cstubn23 IOUTN VDDA 2.5f
cstubp24 IOUTP VDDA 2.5f
cstubn24 IOUTN VDDA 2.5f
cstubp25 IOUTP VDDA 2.5f
cstubn25 IOUTN VDDA 2.5f
cstubp26 IOUTP VDDA 2.5f
cstubn26 IOUTN VDDA 2.5f
cstubp27 IOUTP VDDA 2.5f
cstubn27 IOUTN VDDA 2.5f
cstubp28 IOUTP VDDA 2.5f
cstubn28 IOUTN VDDA 2.5f
cstubp29 IOUTP VDDA 2.5f
cstubn29 IOUTN VDDA 2.5f
cstubp30 IOUTP VDDA 2.5f
cstubn30 IOUTN VDDA 2.5f
cstubp31 IOUTP VDDA 2.5f
cstubn31 IOUTN VDDA 2.5f
cstubp32 IOUTP VDDA 2.5f
cstubn32 IOUTN VDDA 2.5f
cstubp33 IOUTP VDDA 2.5f
cstubn33 IOUTN VDDA 2.5f
cstubp34 IOUTP VDDA 2.5f
cstubn34 IOUTN VDDA 2.5f
cstubp35 IOUTP VDDA 2.5f
cstubn35 IOUTN VDDA 2.5f
cstubp36 IOUTP VDDA 2.5f
cstubn36 IOUTN VDDA 2.5f
cstubp37 IOUTP VDDA 2.5f
cstubn37 IOUTN VDDA 2.5f
cstubp38 IOUTP VDDA 2.5f
cstubn38 IOUTN VDDA 2.5f
cstubp39 IOUTP VDDA 2.5f
cstubn39 IOUTN VDDA 2.5f
cstubp40 IOUTP VDDA 2.5f
cstubn40 IOUTN VDDA 2.5f
cstubp41 IOUTP VDDA 2.5f
cstubn41 IOUTN VDDA 2.5f
cstubp42 IOUTP VDDA 2.5f
cstubn42 IOUTN VDDA 2.5f
cstubp43 IOUTP VDDA 2.5f
cstubn43 IOUTN VDDA 2.5f
cstubp44 IOUTP VDDA 2.5f
cstubn44 IOUTN VDDA 2.5f
cstubp45 IOUTP VDDA 2.5f
cstubn45 IOUTN VDDA 2.5f
cstubp46 IOUTP VDDA 2.5f
cstubn46 IOUTN VDDA 2.5f
cstubp47 IOUTP VDDA 2.5f
cstubn47 IOUTN VDDA 2.5f
cstubp48 IOUTP VDDA 2.5f
cstubn48 IOUTN VDDA 2.5f
cstubp49 IOUTP VDDA 2.5f
cstubn49 IOUTN VDDA 2.5f
cstubp50 IOUTP VDDA 2.5f
cstubn50 IOUTN VDDA 2.5f
cstubp51 IOUTP VDDA 2.5f
cstubn51 IOUTN VDDA 2.5f
cstubp52 IOUTP VDDA 2.5f
cstubn52 IOUTN VDDA 2.5f
cstubp53 IOUTP VDDA 2.5f
cstubn53 IOUTN VDDA 2.5f
cstubp54 IOUTP VDDA 2.5f
cstubn54 IOUTN VDDA 2.5f
cstubp55 IOUTP VDDA 2.5f
cstubn55 IOUTN VDDA 2.5f
cstubp56 IOUTP VDDA 2.5f
cstubn56 IOUTN VDDA 2.5f
cstubp57 IOUTP VDDA 2.5f
cstubn57 IOUTN VDDA 2.5f
cstubp58 IOUTP VDDA 2.5f
cstubn58 IOUTN VDDA 2.5f
cstubp59 IOUTP VDDA 2.5f
cstubn59 IOUTN VDDA 2.5f
cstubp60 IOUTP VDDA 2.5f
cstubn60 IOUTN VDDA 2.5f
cstubp61 IOUTP VDDA 2.5f
cstubn61 IOUTN VDDA 2.5f
cstubp62 IOUTP VDDA 2.5f
cstubn62 IOUTN VDDA 2.5f
cstubp63 IOUTP VDDA 2.5f
cstubn63 IOUTN VDDA 2.5f
cstubp64 IOUTP VDDA 2.5f
cstubn64 IOUTN VDDA 2.5f
cstubp65 IOUTP VDDA 2.5f
cstubn65 IOUTN VDDA 2.5f
* Bias lines along every row
cvbp VBP VDDA 300f
cvbc VBC VDDA 300f
.ends unit_array
