.subckt caddis_nest VDDA VDDD VSS CLK IREF IOUTP IOUTN LEAF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35
+ D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47 D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59
+ D60 D61 D62 D63 D64 D65

* BIAS
xbias VDDA VSS IREF VBP VBC bias_gen

* CLOCK TREE
* Tree output 8b + k is leaf k of branch b, which serves eighth b of the switch row, and
* outputs 64 and 65 serve the half and quarter cells in the row's middle. The row position of
* each element follows the source matrix (layout/unit_array.tcl), so each eighth holds one
* unit of every subarray.
xtree VDDD VSS CLK CK14 CK6 CK30 CK22 CK46 CK38 CK62 CK54 CK28 CK20 CK44 CK36 CK60 CK52 CK12 CK4
+ CK34 CK42 CK50 CK58 CK2 CK10 CK18 CK26 CK48 CK56 CK0 CK8 CK16 CK24 CK32 CK40 CK41 CK33 CK25 CK17
+ CK9 CK1 CK57 CK49 CK27 CK19 CK11 CK3 CK59 CK51 CK43 CK35 CK5 CK13 CK53 CK61 CK37 CK45 CK21 CK29
+ CK55 CK63 CK39 CK47 CK23 CK31 CK7 CK15 CK65 CK64 LEAF clock_tree

* SWITCH DRIVERS
* Each driver sits directly below its switch cell; its routes are estimates from the wire
* plan in clock_tree.spice.
xwd0 D0 DDRV0 VSS wire_met2 length={wire_d}
xdrv0 VDDD VSS DDRV0 CK0 GPDRV0 GNDRV0 switch_driver
xwgp0 GPDRV0 GP0 VSS wire_met2 length={wire_gate}
xwgn0 GNDRV0 GN0 VSS wire_met2 length={wire_gate}
xwd1 D1 DDRV1 VSS wire_met2 length={wire_d}
xdrv1 VDDD VSS DDRV1 CK1 GPDRV1 GNDRV1 switch_driver
xwgp1 GPDRV1 GP1 VSS wire_met2 length={wire_gate}
xwgn1 GNDRV1 GN1 VSS wire_met2 length={wire_gate}
xwd2 D2 DDRV2 VSS wire_met2 length={wire_d}
xdrv2 VDDD VSS DDRV2 CK2 GPDRV2 GNDRV2 switch_driver
xwgp2 GPDRV2 GP2 VSS wire_met2 length={wire_gate}
xwgn2 GNDRV2 GN2 VSS wire_met2 length={wire_gate}
xwd3 D3 DDRV3 VSS wire_met2 length={wire_d}
xdrv3 VDDD VSS DDRV3 CK3 GPDRV3 GNDRV3 switch_driver
xwgp3 GPDRV3 GP3 VSS wire_met2 length={wire_gate}
xwgn3 GNDRV3 GN3 VSS wire_met2 length={wire_gate}
xwd4 D4 DDRV4 VSS wire_met2 length={wire_d}
xdrv4 VDDD VSS DDRV4 CK4 GPDRV4 GNDRV4 switch_driver
xwgp4 GPDRV4 GP4 VSS wire_met2 length={wire_gate}
xwgn4 GNDRV4 GN4 VSS wire_met2 length={wire_gate}
xwd5 D5 DDRV5 VSS wire_met2 length={wire_d}
xdrv5 VDDD VSS DDRV5 CK5 GPDRV5 GNDRV5 switch_driver
xwgp5 GPDRV5 GP5 VSS wire_met2 length={wire_gate}
xwgn5 GNDRV5 GN5 VSS wire_met2 length={wire_gate}
xwd6 D6 DDRV6 VSS wire_met2 length={wire_d}
xdrv6 VDDD VSS DDRV6 CK6 GPDRV6 GNDRV6 switch_driver
xwgp6 GPDRV6 GP6 VSS wire_met2 length={wire_gate}
xwgn6 GNDRV6 GN6 VSS wire_met2 length={wire_gate}
xwd7 D7 DDRV7 VSS wire_met2 length={wire_d}
xdrv7 VDDD VSS DDRV7 CK7 GPDRV7 GNDRV7 switch_driver
xwgp7 GPDRV7 GP7 VSS wire_met2 length={wire_gate}
xwgn7 GNDRV7 GN7 VSS wire_met2 length={wire_gate}
xwd8 D8 DDRV8 VSS wire_met2 length={wire_d}
xdrv8 VDDD VSS DDRV8 CK8 GPDRV8 GNDRV8 switch_driver
xwgp8 GPDRV8 GP8 VSS wire_met2 length={wire_gate}
xwgn8 GNDRV8 GN8 VSS wire_met2 length={wire_gate}
xwd9 D9 DDRV9 VSS wire_met2 length={wire_d}
xdrv9 VDDD VSS DDRV9 CK9 GPDRV9 GNDRV9 switch_driver
xwgp9 GPDRV9 GP9 VSS wire_met2 length={wire_gate}
xwgn9 GNDRV9 GN9 VSS wire_met2 length={wire_gate}
xwd10 D10 DDRV10 VSS wire_met2 length={wire_d}
xdrv10 VDDD VSS DDRV10 CK10 GPDRV10 GNDRV10 switch_driver
xwgp10 GPDRV10 GP10 VSS wire_met2 length={wire_gate}
xwgn10 GNDRV10 GN10 VSS wire_met2 length={wire_gate}
xwd11 D11 DDRV11 VSS wire_met2 length={wire_d}
xdrv11 VDDD VSS DDRV11 CK11 GPDRV11 GNDRV11 switch_driver
xwgp11 GPDRV11 GP11 VSS wire_met2 length={wire_gate}
xwgn11 GNDRV11 GN11 VSS wire_met2 length={wire_gate}
xwd12 D12 DDRV12 VSS wire_met2 length={wire_d}
xdrv12 VDDD VSS DDRV12 CK12 GPDRV12 GNDRV12 switch_driver
xwgp12 GPDRV12 GP12 VSS wire_met2 length={wire_gate}
xwgn12 GNDRV12 GN12 VSS wire_met2 length={wire_gate}
xwd13 D13 DDRV13 VSS wire_met2 length={wire_d}
xdrv13 VDDD VSS DDRV13 CK13 GPDRV13 GNDRV13 switch_driver
xwgp13 GPDRV13 GP13 VSS wire_met2 length={wire_gate}
xwgn13 GNDRV13 GN13 VSS wire_met2 length={wire_gate}
xwd14 D14 DDRV14 VSS wire_met2 length={wire_d}
xdrv14 VDDD VSS DDRV14 CK14 GPDRV14 GNDRV14 switch_driver
xwgp14 GPDRV14 GP14 VSS wire_met2 length={wire_gate}
xwgn14 GNDRV14 GN14 VSS wire_met2 length={wire_gate}
xwd15 D15 DDRV15 VSS wire_met2 length={wire_d}
xdrv15 VDDD VSS DDRV15 CK15 GPDRV15 GNDRV15 switch_driver
xwgp15 GPDRV15 GP15 VSS wire_met2 length={wire_gate}
xwgn15 GNDRV15 GN15 VSS wire_met2 length={wire_gate}
xwd16 D16 DDRV16 VSS wire_met2 length={wire_d}
xdrv16 VDDD VSS DDRV16 CK16 GPDRV16 GNDRV16 switch_driver
xwgp16 GPDRV16 GP16 VSS wire_met2 length={wire_gate}
xwgn16 GNDRV16 GN16 VSS wire_met2 length={wire_gate}
xwd17 D17 DDRV17 VSS wire_met2 length={wire_d}
xdrv17 VDDD VSS DDRV17 CK17 GPDRV17 GNDRV17 switch_driver
xwgp17 GPDRV17 GP17 VSS wire_met2 length={wire_gate}
xwgn17 GNDRV17 GN17 VSS wire_met2 length={wire_gate}
xwd18 D18 DDRV18 VSS wire_met2 length={wire_d}
xdrv18 VDDD VSS DDRV18 CK18 GPDRV18 GNDRV18 switch_driver
xwgp18 GPDRV18 GP18 VSS wire_met2 length={wire_gate}
xwgn18 GNDRV18 GN18 VSS wire_met2 length={wire_gate}
xwd19 D19 DDRV19 VSS wire_met2 length={wire_d}
xdrv19 VDDD VSS DDRV19 CK19 GPDRV19 GNDRV19 switch_driver
xwgp19 GPDRV19 GP19 VSS wire_met2 length={wire_gate}
xwgn19 GNDRV19 GN19 VSS wire_met2 length={wire_gate}
xwd20 D20 DDRV20 VSS wire_met2 length={wire_d}
xdrv20 VDDD VSS DDRV20 CK20 GPDRV20 GNDRV20 switch_driver
xwgp20 GPDRV20 GP20 VSS wire_met2 length={wire_gate}
xwgn20 GNDRV20 GN20 VSS wire_met2 length={wire_gate}
xwd21 D21 DDRV21 VSS wire_met2 length={wire_d}
xdrv21 VDDD VSS DDRV21 CK21 GPDRV21 GNDRV21 switch_driver
xwgp21 GPDRV21 GP21 VSS wire_met2 length={wire_gate}
xwgn21 GNDRV21 GN21 VSS wire_met2 length={wire_gate}
xwd22 D22 DDRV22 VSS wire_met2 length={wire_d}
xdrv22 VDDD VSS DDRV22 CK22 GPDRV22 GNDRV22 switch_driver
xwgp22 GPDRV22 GP22 VSS wire_met2 length={wire_gate}
xwgn22 GNDRV22 GN22 VSS wire_met2 length={wire_gate}
xwd23 D23 DDRV23 VSS wire_met2 length={wire_d}
xdrv23 VDDD VSS DDRV23 CK23 GPDRV23 GNDRV23 switch_driver
xwgp23 GPDRV23 GP23 VSS wire_met2 length={wire_gate}
xwgn23 GNDRV23 GN23 VSS wire_met2 length={wire_gate}
xwd24 D24 DDRV24 VSS wire_met2 length={wire_d}
xdrv24 VDDD VSS DDRV24 CK24 GPDRV24 GNDRV24 switch_driver
xwgp24 GPDRV24 GP24 VSS wire_met2 length={wire_gate}
xwgn24 GNDRV24 GN24 VSS wire_met2 length={wire_gate}
xwd25 D25 DDRV25 VSS wire_met2 length={wire_d}
xdrv25 VDDD VSS DDRV25 CK25 GPDRV25 GNDRV25 switch_driver
xwgp25 GPDRV25 GP25 VSS wire_met2 length={wire_gate}
xwgn25 GNDRV25 GN25 VSS wire_met2 length={wire_gate}
xwd26 D26 DDRV26 VSS wire_met2 length={wire_d}
xdrv26 VDDD VSS DDRV26 CK26 GPDRV26 GNDRV26 switch_driver
xwgp26 GPDRV26 GP26 VSS wire_met2 length={wire_gate}
xwgn26 GNDRV26 GN26 VSS wire_met2 length={wire_gate}
xwd27 D27 DDRV27 VSS wire_met2 length={wire_d}
xdrv27 VDDD VSS DDRV27 CK27 GPDRV27 GNDRV27 switch_driver
xwgp27 GPDRV27 GP27 VSS wire_met2 length={wire_gate}
xwgn27 GNDRV27 GN27 VSS wire_met2 length={wire_gate}
xwd28 D28 DDRV28 VSS wire_met2 length={wire_d}
xdrv28 VDDD VSS DDRV28 CK28 GPDRV28 GNDRV28 switch_driver
xwgp28 GPDRV28 GP28 VSS wire_met2 length={wire_gate}
xwgn28 GNDRV28 GN28 VSS wire_met2 length={wire_gate}
xwd29 D29 DDRV29 VSS wire_met2 length={wire_d}
xdrv29 VDDD VSS DDRV29 CK29 GPDRV29 GNDRV29 switch_driver
xwgp29 GPDRV29 GP29 VSS wire_met2 length={wire_gate}
xwgn29 GNDRV29 GN29 VSS wire_met2 length={wire_gate}
xwd30 D30 DDRV30 VSS wire_met2 length={wire_d}
xdrv30 VDDD VSS DDRV30 CK30 GPDRV30 GNDRV30 switch_driver
xwgp30 GPDRV30 GP30 VSS wire_met2 length={wire_gate}
xwgn30 GNDRV30 GN30 VSS wire_met2 length={wire_gate}
xwd31 D31 DDRV31 VSS wire_met2 length={wire_d}
xdrv31 VDDD VSS DDRV31 CK31 GPDRV31 GNDRV31 switch_driver
xwgp31 GPDRV31 GP31 VSS wire_met2 length={wire_gate}
xwgn31 GNDRV31 GN31 VSS wire_met2 length={wire_gate}
xwd32 D32 DDRV32 VSS wire_met2 length={wire_d}
xdrv32 VDDD VSS DDRV32 CK32 GPDRV32 GNDRV32 switch_driver
xwgp32 GPDRV32 GP32 VSS wire_met2 length={wire_gate}
xwgn32 GNDRV32 GN32 VSS wire_met2 length={wire_gate}
xwd33 D33 DDRV33 VSS wire_met2 length={wire_d}
xdrv33 VDDD VSS DDRV33 CK33 GPDRV33 GNDRV33 switch_driver
xwgp33 GPDRV33 GP33 VSS wire_met2 length={wire_gate}
xwgn33 GNDRV33 GN33 VSS wire_met2 length={wire_gate}
xwd34 D34 DDRV34 VSS wire_met2 length={wire_d}
xdrv34 VDDD VSS DDRV34 CK34 GPDRV34 GNDRV34 switch_driver
xwgp34 GPDRV34 GP34 VSS wire_met2 length={wire_gate}
xwgn34 GNDRV34 GN34 VSS wire_met2 length={wire_gate}
xwd35 D35 DDRV35 VSS wire_met2 length={wire_d}
xdrv35 VDDD VSS DDRV35 CK35 GPDRV35 GNDRV35 switch_driver
xwgp35 GPDRV35 GP35 VSS wire_met2 length={wire_gate}
xwgn35 GNDRV35 GN35 VSS wire_met2 length={wire_gate}
xwd36 D36 DDRV36 VSS wire_met2 length={wire_d}
xdrv36 VDDD VSS DDRV36 CK36 GPDRV36 GNDRV36 switch_driver
xwgp36 GPDRV36 GP36 VSS wire_met2 length={wire_gate}
xwgn36 GNDRV36 GN36 VSS wire_met2 length={wire_gate}
xwd37 D37 DDRV37 VSS wire_met2 length={wire_d}
xdrv37 VDDD VSS DDRV37 CK37 GPDRV37 GNDRV37 switch_driver
xwgp37 GPDRV37 GP37 VSS wire_met2 length={wire_gate}
xwgn37 GNDRV37 GN37 VSS wire_met2 length={wire_gate}
xwd38 D38 DDRV38 VSS wire_met2 length={wire_d}
xdrv38 VDDD VSS DDRV38 CK38 GPDRV38 GNDRV38 switch_driver
xwgp38 GPDRV38 GP38 VSS wire_met2 length={wire_gate}
xwgn38 GNDRV38 GN38 VSS wire_met2 length={wire_gate}
xwd39 D39 DDRV39 VSS wire_met2 length={wire_d}
xdrv39 VDDD VSS DDRV39 CK39 GPDRV39 GNDRV39 switch_driver
xwgp39 GPDRV39 GP39 VSS wire_met2 length={wire_gate}
xwgn39 GNDRV39 GN39 VSS wire_met2 length={wire_gate}
xwd40 D40 DDRV40 VSS wire_met2 length={wire_d}
xdrv40 VDDD VSS DDRV40 CK40 GPDRV40 GNDRV40 switch_driver
xwgp40 GPDRV40 GP40 VSS wire_met2 length={wire_gate}
xwgn40 GNDRV40 GN40 VSS wire_met2 length={wire_gate}
xwd41 D41 DDRV41 VSS wire_met2 length={wire_d}
xdrv41 VDDD VSS DDRV41 CK41 GPDRV41 GNDRV41 switch_driver
xwgp41 GPDRV41 GP41 VSS wire_met2 length={wire_gate}
xwgn41 GNDRV41 GN41 VSS wire_met2 length={wire_gate}
xwd42 D42 DDRV42 VSS wire_met2 length={wire_d}
xdrv42 VDDD VSS DDRV42 CK42 GPDRV42 GNDRV42 switch_driver
xwgp42 GPDRV42 GP42 VSS wire_met2 length={wire_gate}
xwgn42 GNDRV42 GN42 VSS wire_met2 length={wire_gate}
xwd43 D43 DDRV43 VSS wire_met2 length={wire_d}
xdrv43 VDDD VSS DDRV43 CK43 GPDRV43 GNDRV43 switch_driver
xwgp43 GPDRV43 GP43 VSS wire_met2 length={wire_gate}
xwgn43 GNDRV43 GN43 VSS wire_met2 length={wire_gate}
xwd44 D44 DDRV44 VSS wire_met2 length={wire_d}
xdrv44 VDDD VSS DDRV44 CK44 GPDRV44 GNDRV44 switch_driver
xwgp44 GPDRV44 GP44 VSS wire_met2 length={wire_gate}
xwgn44 GNDRV44 GN44 VSS wire_met2 length={wire_gate}
xwd45 D45 DDRV45 VSS wire_met2 length={wire_d}
xdrv45 VDDD VSS DDRV45 CK45 GPDRV45 GNDRV45 switch_driver
xwgp45 GPDRV45 GP45 VSS wire_met2 length={wire_gate}
xwgn45 GNDRV45 GN45 VSS wire_met2 length={wire_gate}
xwd46 D46 DDRV46 VSS wire_met2 length={wire_d}
xdrv46 VDDD VSS DDRV46 CK46 GPDRV46 GNDRV46 switch_driver
xwgp46 GPDRV46 GP46 VSS wire_met2 length={wire_gate}
xwgn46 GNDRV46 GN46 VSS wire_met2 length={wire_gate}
xwd47 D47 DDRV47 VSS wire_met2 length={wire_d}
xdrv47 VDDD VSS DDRV47 CK47 GPDRV47 GNDRV47 switch_driver
xwgp47 GPDRV47 GP47 VSS wire_met2 length={wire_gate}
xwgn47 GNDRV47 GN47 VSS wire_met2 length={wire_gate}
xwd48 D48 DDRV48 VSS wire_met2 length={wire_d}
xdrv48 VDDD VSS DDRV48 CK48 GPDRV48 GNDRV48 switch_driver
xwgp48 GPDRV48 GP48 VSS wire_met2 length={wire_gate}
xwgn48 GNDRV48 GN48 VSS wire_met2 length={wire_gate}
xwd49 D49 DDRV49 VSS wire_met2 length={wire_d}
xdrv49 VDDD VSS DDRV49 CK49 GPDRV49 GNDRV49 switch_driver
xwgp49 GPDRV49 GP49 VSS wire_met2 length={wire_gate}
xwgn49 GNDRV49 GN49 VSS wire_met2 length={wire_gate}
xwd50 D50 DDRV50 VSS wire_met2 length={wire_d}
xdrv50 VDDD VSS DDRV50 CK50 GPDRV50 GNDRV50 switch_driver
xwgp50 GPDRV50 GP50 VSS wire_met2 length={wire_gate}
xwgn50 GNDRV50 GN50 VSS wire_met2 length={wire_gate}
xwd51 D51 DDRV51 VSS wire_met2 length={wire_d}
xdrv51 VDDD VSS DDRV51 CK51 GPDRV51 GNDRV51 switch_driver
xwgp51 GPDRV51 GP51 VSS wire_met2 length={wire_gate}
xwgn51 GNDRV51 GN51 VSS wire_met2 length={wire_gate}
xwd52 D52 DDRV52 VSS wire_met2 length={wire_d}
xdrv52 VDDD VSS DDRV52 CK52 GPDRV52 GNDRV52 switch_driver
xwgp52 GPDRV52 GP52 VSS wire_met2 length={wire_gate}
xwgn52 GNDRV52 GN52 VSS wire_met2 length={wire_gate}
xwd53 D53 DDRV53 VSS wire_met2 length={wire_d}
xdrv53 VDDD VSS DDRV53 CK53 GPDRV53 GNDRV53 switch_driver
xwgp53 GPDRV53 GP53 VSS wire_met2 length={wire_gate}
xwgn53 GNDRV53 GN53 VSS wire_met2 length={wire_gate}
xwd54 D54 DDRV54 VSS wire_met2 length={wire_d}
xdrv54 VDDD VSS DDRV54 CK54 GPDRV54 GNDRV54 switch_driver
xwgp54 GPDRV54 GP54 VSS wire_met2 length={wire_gate}
xwgn54 GNDRV54 GN54 VSS wire_met2 length={wire_gate}
xwd55 D55 DDRV55 VSS wire_met2 length={wire_d}
xdrv55 VDDD VSS DDRV55 CK55 GPDRV55 GNDRV55 switch_driver
xwgp55 GPDRV55 GP55 VSS wire_met2 length={wire_gate}
xwgn55 GNDRV55 GN55 VSS wire_met2 length={wire_gate}
xwd56 D56 DDRV56 VSS wire_met2 length={wire_d}
xdrv56 VDDD VSS DDRV56 CK56 GPDRV56 GNDRV56 switch_driver
xwgp56 GPDRV56 GP56 VSS wire_met2 length={wire_gate}
xwgn56 GNDRV56 GN56 VSS wire_met2 length={wire_gate}
xwd57 D57 DDRV57 VSS wire_met2 length={wire_d}
xdrv57 VDDD VSS DDRV57 CK57 GPDRV57 GNDRV57 switch_driver
xwgp57 GPDRV57 GP57 VSS wire_met2 length={wire_gate}
xwgn57 GNDRV57 GN57 VSS wire_met2 length={wire_gate}
xwd58 D58 DDRV58 VSS wire_met2 length={wire_d}
xdrv58 VDDD VSS DDRV58 CK58 GPDRV58 GNDRV58 switch_driver
xwgp58 GPDRV58 GP58 VSS wire_met2 length={wire_gate}
xwgn58 GNDRV58 GN58 VSS wire_met2 length={wire_gate}
xwd59 D59 DDRV59 VSS wire_met2 length={wire_d}
xdrv59 VDDD VSS DDRV59 CK59 GPDRV59 GNDRV59 switch_driver
xwgp59 GPDRV59 GP59 VSS wire_met2 length={wire_gate}
xwgn59 GNDRV59 GN59 VSS wire_met2 length={wire_gate}
xwd60 D60 DDRV60 VSS wire_met2 length={wire_d}
xdrv60 VDDD VSS DDRV60 CK60 GPDRV60 GNDRV60 switch_driver
xwgp60 GPDRV60 GP60 VSS wire_met2 length={wire_gate}
xwgn60 GNDRV60 GN60 VSS wire_met2 length={wire_gate}
xwd61 D61 DDRV61 VSS wire_met2 length={wire_d}
xdrv61 VDDD VSS DDRV61 CK61 GPDRV61 GNDRV61 switch_driver
xwgp61 GPDRV61 GP61 VSS wire_met2 length={wire_gate}
xwgn61 GNDRV61 GN61 VSS wire_met2 length={wire_gate}
xwd62 D62 DDRV62 VSS wire_met2 length={wire_d}
xdrv62 VDDD VSS DDRV62 CK62 GPDRV62 GNDRV62 switch_driver
xwgp62 GPDRV62 GP62 VSS wire_met2 length={wire_gate}
xwgn62 GNDRV62 GN62 VSS wire_met2 length={wire_gate}
xwd63 D63 DDRV63 VSS wire_met2 length={wire_d}
xdrv63 VDDD VSS DDRV63 CK63 GPDRV63 GNDRV63 switch_driver
xwgp63 GPDRV63 GP63 VSS wire_met2 length={wire_gate}
xwgn63 GNDRV63 GN63 VSS wire_met2 length={wire_gate}
xwd64 D64 DDRV64 VSS wire_met2 length={wire_d}
xdrv64 VDDD VSS DDRV64 CK64 GPDRV64 GNDRV64 switch_driver
xwgp64 GPDRV64 GP64 VSS wire_met2 length={wire_gate}
xwgn64 GNDRV64 GN64 VSS wire_met2 length={wire_gate}
xwd65 D65 DDRV65 VSS wire_met2 length={wire_d}
xdrv65 VDDD VSS DDRV65 CK65 GPDRV65 GNDRV65 switch_driver
xwgp65 GPDRV65 GP65 VSS wire_met2 length={wire_gate}
xwgn65 GNDRV65 GN65 VSS wire_met2 length={wire_gate}

* UNIT ARRAY
xarray VDDA VBP VBC GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17
+ GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35 GP36
+ GP37 GP38 GP39 GP40 GP41 GP42 GP43 GP44 GP45 GP46 GP47 GP48 GP49 GP50 GP51 GP52 GP53 GP54 GP55
+ GP56 GP57 GP58 GP59 GP60 GP61 GP62 GP63 GP64 GP65 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10
+ GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29
+ GN30 GN31 GN32 GN33 GN34 GN35 GN36 GN37 GN38 GN39 GN40 GN41 GN42 GN43 GN44 GN45 GN46 GN47 GN48
+ GN49 GN50 GN51 GN52 GN53 GN54 GN55 GN56 GN57 GN58 GN59 GN60 GN61 GN62 GN63 GN64 GN65 IOUTP IOUTN
+ unit_array
.ends
