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

* DUMMY SEGMENTS
* The dummy ring and the spare slots of the drawn matrix are left out here, because with
* every terminal on VDDA they carry nothing and double the parse time of every bench.

.ends unit_array
