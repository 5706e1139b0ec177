.subckt driver_row VDDD VSS CLK LEAF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17
+ D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 D40 D41
+ D42 D43 D44 D45 D46 D47 D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 D63 D64 D65
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20
+ GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35 GP36 GP37 GP38 GP39
+ GP40 GP41 GP42 GP43 GP44 GP45 GP46 GP47 GP48 GP49 GP50 GP51 GP52 GP53 GP54 GP55 GP56 GP57 GP58
+ GP59 GP60 GP61 GP62 GP63 GP64 GP65 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13
+ GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31 GN32
+ GN33 GN34 GN35 GN36 GN37 GN38 GN39 GN40 GN41 GN42 GN43 GN44 GN45 GN46 GN47 GN48 GN49 GN50 GN51
+ GN52 GN53 GN54 GN55 GN56 GN57 GN58 GN59 GN60 GN61 GN62 GN63 GN64 GN65

* ROOT
* Two stages at the row centre keep the number of inversions from CLK to every CK even.
xroota0 VDDD VSS CLK CLKB clock_inverter
xroota1 VDDD VSS CLK CLKB clock_inverter
xroota2 VDDD VSS CLK CLKB clock_inverter
xroota3 VDDD VSS CLK CLKB clock_inverter
xrootb0 VDDD VSS CLKB TREE clock_inverter
xrootb1 VDDD VSS CLKB TREE clock_inverter
xrootb2 VDDD VSS CLKB TREE clock_inverter
xrootb3 VDDD VSS CLKB TREE clock_inverter
xrootb4 VDDD VSS CLKB TREE clock_inverter
xrootb5 VDDD VSS CLKB TREE clock_inverter
xrootb6 VDDD VSS CLKB TREE clock_inverter
xrootb7 VDDD VSS CLKB TREE clock_inverter
xrootb8 VDDD VSS CLKB TREE clock_inverter
xrootb9 VDDD VSS CLKB TREE clock_inverter
xrootb10 VDDD VSS CLKB TREE clock_inverter
xrootb11 VDDD VSS CLKB TREE clock_inverter
xrootb12 VDDD VSS CLKB TREE clock_inverter
xrootb13 VDDD VSS CLKB TREE clock_inverter
xrootb14 VDDD VSS CLKB TREE clock_inverter
xrootb15 VDDD VSS CLKB TREE clock_inverter

* BRANCHES
* TREE is the H-tree from the row centre to the middle of every eighth; branch 8 is the LSB
* branch in the middle of the row.
xbranch0_0 VDDD VSS TREE SPINE0 clock_inverter
xbranch0_1 VDDD VSS TREE SPINE0 clock_inverter
xbranch0_2 VDDD VSS TREE SPINE0 clock_inverter
xbranch0_3 VDDD VSS TREE SPINE0 clock_inverter
xbranch1_0 VDDD VSS TREE SPINE1 clock_inverter
xbranch1_1 VDDD VSS TREE SPINE1 clock_inverter
xbranch1_2 VDDD VSS TREE SPINE1 clock_inverter
xbranch1_3 VDDD VSS TREE SPINE1 clock_inverter
xbranch2_0 VDDD VSS TREE SPINE2 clock_inverter
xbranch2_1 VDDD VSS TREE SPINE2 clock_inverter
xbranch2_2 VDDD VSS TREE SPINE2 clock_inverter
xbranch2_3 VDDD VSS TREE SPINE2 clock_inverter
xbranch3_0 VDDD VSS TREE SPINE3 clock_inverter
xbranch3_1 VDDD VSS TREE SPINE3 clock_inverter
xbranch3_2 VDDD VSS TREE SPINE3 clock_inverter
xbranch3_3 VDDD VSS TREE SPINE3 clock_inverter
xbranch4_0 VDDD VSS TREE SPINE4 clock_inverter
xbranch4_1 VDDD VSS TREE SPINE4 clock_inverter
xbranch4_2 VDDD VSS TREE SPINE4 clock_inverter
xbranch4_3 VDDD VSS TREE SPINE4 clock_inverter
xbranch5_0 VDDD VSS TREE SPINE5 clock_inverter
xbranch5_1 VDDD VSS TREE SPINE5 clock_inverter
xbranch5_2 VDDD VSS TREE SPINE5 clock_inverter
xbranch5_3 VDDD VSS TREE SPINE5 clock_inverter
xbranch6_0 VDDD VSS TREE SPINE6 clock_inverter
xbranch6_1 VDDD VSS TREE SPINE6 clock_inverter
xbranch6_2 VDDD VSS TREE SPINE6 clock_inverter
xbranch6_3 VDDD VSS TREE SPINE6 clock_inverter
xbranch7_0 VDDD VSS TREE SPINE7 clock_inverter
xbranch7_1 VDDD VSS TREE SPINE7 clock_inverter
xbranch7_2 VDDD VSS TREE SPINE7 clock_inverter
xbranch7_3 VDDD VSS TREE SPINE7 clock_inverter
xbranch8_0 VDDD VSS TREE SPINE8 clock_inverter
xbranch8_1 VDDD VSS TREE SPINE8 clock_inverter
xbranch8_2 VDDD VSS TREE SPINE8 clock_inverter
xbranch8_3 VDDD VSS TREE SPINE8 clock_inverter

* LEAVES
* One leaf below every driver, fed from its eighth's spine
xleaf14 VDDD VSS SPINE0 CK14 clock_inverter
xleaf6 VDDD VSS SPINE0 CK6 clock_inverter
xleaf30 VDDD VSS SPINE0 CK30 clock_inverter
xleaf22 VDDD VSS SPINE0 CK22 clock_inverter
xleaf46 VDDD VSS SPINE0 CK46 clock_inverter
xleaf38 VDDD VSS SPINE0 CK38 clock_inverter
xleaf62 VDDD VSS SPINE0 CK62 clock_inverter
xleaf54 VDDD VSS SPINE0 CK54 clock_inverter
xleaf28 VDDD VSS SPINE1 CK28 clock_inverter
xleaf20 VDDD VSS SPINE1 CK20 clock_inverter
xleaf44 VDDD VSS SPINE1 CK44 clock_inverter
xleaf36 VDDD VSS SPINE1 CK36 clock_inverter
xleaf60 VDDD VSS SPINE1 CK60 clock_inverter
xleaf52 VDDD VSS SPINE1 CK52 clock_inverter
xleaf12 VDDD VSS SPINE1 CK12 clock_inverter
xleaf4 VDDD VSS SPINE1 CK4 clock_inverter
xleaf34 VDDD VSS SPINE2 CK34 clock_inverter
xleaf42 VDDD VSS SPINE2 CK42 clock_inverter
xleaf50 VDDD VSS SPINE2 CK50 clock_inverter
xleaf58 VDDD VSS SPINE2 CK58 clock_inverter
xleaf2 VDDD VSS SPINE2 CK2 clock_inverter
xleaf10 VDDD VSS SPINE2 CK10 clock_inverter
xleaf18 VDDD VSS SPINE2 CK18 clock_inverter
xleaf26 VDDD VSS SPINE2 CK26 clock_inverter
xleaf48 VDDD VSS SPINE3 CK48 clock_inverter
xleaf56 VDDD VSS SPINE3 CK56 clock_inverter
xleaf0 VDDD VSS SPINE3 CK0 clock_inverter
xleaf8 VDDD VSS SPINE3 CK8 clock_inverter
xleaf16 VDDD VSS SPINE3 CK16 clock_inverter
xleaf24 VDDD VSS SPINE3 CK24 clock_inverter
xleaf32 VDDD VSS SPINE3 CK32 clock_inverter
xleaf40 VDDD VSS SPINE3 CK40 clock_inverter
xleaf65 VDDD VSS SPINE8 CK65 clock_inverter
xleaf64 VDDD VSS SPINE8 CK64 clock_inverter
xleaf41 VDDD VSS SPINE4 CK41 clock_inverter
xleaf33 VDDD VSS SPINE4 CK33 clock_inverter
xleaf25 VDDD VSS SPINE4 CK25 clock_inverter
xleaf17 VDDD VSS SPINE4 CK17 clock_inverter
xleaf9 VDDD VSS SPINE4 CK9 clock_inverter
xleaf1 VDDD VSS SPINE4 CK1 clock_inverter
xleaf57 VDDD VSS SPINE4 CK57 clock_inverter
xleaf49 VDDD VSS SPINE4 CK49 clock_inverter
xleaf27 VDDD VSS SPINE5 CK27 clock_inverter
xleaf19 VDDD VSS SPINE5 CK19 clock_inverter
xleaf11 VDDD VSS SPINE5 CK11 clock_inverter
xleaf3 VDDD VSS SPINE5 CK3 clock_inverter
xleaf59 VDDD VSS SPINE5 CK59 clock_inverter
xleaf51 VDDD VSS SPINE5 CK51 clock_inverter
xleaf43 VDDD VSS SPINE5 CK43 clock_inverter
xleaf35 VDDD VSS SPINE5 CK35 clock_inverter
xleaf5 VDDD VSS SPINE6 CK5 clock_inverter
xleaf13 VDDD VSS SPINE6 CK13 clock_inverter
xleaf53 VDDD VSS SPINE6 CK53 clock_inverter
xleaf61 VDDD VSS SPINE6 CK61 clock_inverter
xleaf37 VDDD VSS SPINE6 CK37 clock_inverter
xleaf45 VDDD VSS SPINE6 CK45 clock_inverter
xleaf21 VDDD VSS SPINE6 CK21 clock_inverter
xleaf29 VDDD VSS SPINE6 CK29 clock_inverter
xleaf55 VDDD VSS SPINE7 CK55 clock_inverter
xleaf63 VDDD VSS SPINE7 CK63 clock_inverter
xleaf39 VDDD VSS SPINE7 CK39 clock_inverter
xleaf47 VDDD VSS SPINE7 CK47 clock_inverter
xleaf23 VDDD VSS SPINE7 CK23 clock_inverter
xleaf31 VDDD VSS SPINE7 CK31 clock_inverter
xleaf7 VDDD VSS SPINE7 CK7 clock_inverter
xleaf15 VDDD VSS SPINE7 CK15 clock_inverter

* ENCODER CLOCK AND LSB BRANCH LOAD
* The LSB branch carries two leaves and the two LEAF inverters, so four dummy leaves give it
* the eight inputs of every other branch.
xleafout0 VDDD VSS SPINE8 LEAF clock_inverter
xleafout1 VDDD VSS SPINE8 LEAF clock_inverter
xdummy0 VDDD VSS SPINE8 DUMMY0 clock_inverter
xdummy1 VDDD VSS SPINE8 DUMMY1 clock_inverter
xdummy2 VDDD VSS SPINE8 DUMMY2 clock_inverter
xdummy3 VDDD VSS SPINE8 DUMMY3 clock_inverter

* DRIVERS
xdrv0 VDDD VSS D0 CK0 GP0 GN0 switch_driver
xdrv1 VDDD VSS D1 CK1 GP1 GN1 switch_driver
xdrv2 VDDD VSS D2 CK2 GP2 GN2 switch_driver
xdrv3 VDDD VSS D3 CK3 GP3 GN3 switch_driver
xdrv4 VDDD VSS D4 CK4 GP4 GN4 switch_driver
xdrv5 VDDD VSS D5 CK5 GP5 GN5 switch_driver
xdrv6 VDDD VSS D6 CK6 GP6 GN6 switch_driver
xdrv7 VDDD VSS D7 CK7 GP7 GN7 switch_driver
xdrv8 VDDD VSS D8 CK8 GP8 GN8 switch_driver
xdrv9 VDDD VSS D9 CK9 GP9 GN9 switch_driver
xdrv10 VDDD VSS D10 CK10 GP10 GN10 switch_driver
xdrv11 VDDD VSS D11 CK11 GP11 GN11 switch_driver
xdrv12 VDDD VSS D12 CK12 GP12 GN12 switch_driver
xdrv13 VDDD VSS D13 CK13 GP13 GN13 switch_driver
xdrv14 VDDD VSS D14 CK14 GP14 GN14 switch_driver
xdrv15 VDDD VSS D15 CK15 GP15 GN15 switch_driver
xdrv16 VDDD VSS D16 CK16 GP16 GN16 switch_driver
xdrv17 VDDD VSS D17 CK17 GP17 GN17 switch_driver
xdrv18 VDDD VSS D18 CK18 GP18 GN18 switch_driver
xdrv19 VDDD VSS D19 CK19 GP19 GN19 switch_driver
xdrv20 VDDD VSS D20 CK20 GP20 GN20 switch_driver
xdrv21 VDDD VSS D21 CK21 GP21 GN21 switch_driver
xdrv22 VDDD VSS D22 CK22 GP22 GN22 switch_driver
xdrv23 VDDD VSS D23 CK23 GP23 GN23 switch_driver
xdrv24 VDDD VSS D24 CK24 GP24 GN24 switch_driver
xdrv25 VDDD VSS D25 CK25 GP25 GN25 switch_driver
xdrv26 VDDD VSS D26 CK26 GP26 GN26 switch_driver
xdrv27 VDDD VSS D27 CK27 GP27 GN27 switch_driver
xdrv28 VDDD VSS D28 CK28 GP28 GN28 switch_driver
xdrv29 VDDD VSS D29 CK29 GP29 GN29 switch_driver
xdrv30 VDDD VSS D30 CK30 GP30 GN30 switch_driver
xdrv31 VDDD VSS D31 CK31 GP31 GN31 switch_driver
xdrv32 VDDD VSS D32 CK32 GP32 GN32 switch_driver
xdrv33 VDDD VSS D33 CK33 GP33 GN33 switch_driver
xdrv34 VDDD VSS D34 CK34 GP34 GN34 switch_driver
xdrv35 VDDD VSS D35 CK35 GP35 GN35 switch_driver
xdrv36 VDDD VSS D36 CK36 GP36 GN36 switch_driver
xdrv37 VDDD VSS D37 CK37 GP37 GN37 switch_driver
xdrv38 VDDD VSS D38 CK38 GP38 GN38 switch_driver
xdrv39 VDDD VSS D39 CK39 GP39 GN39 switch_driver
xdrv40 VDDD VSS D40 CK40 GP40 GN40 switch_driver
xdrv41 VDDD VSS D41 CK41 GP41 GN41 switch_driver
xdrv42 VDDD VSS D42 CK42 GP42 GN42 switch_driver
xdrv43 VDDD VSS D43 CK43 GP43 GN43 switch_driver
xdrv44 VDDD VSS D44 CK44 GP44 GN44 switch_driver
xdrv45 VDDD VSS D45 CK45 GP45 GN45 switch_driver
xdrv46 VDDD VSS D46 CK46 GP46 GN46 switch_driver
xdrv47 VDDD VSS D47 CK47 GP47 GN47 switch_driver
xdrv48 VDDD VSS D48 CK48 GP48 GN48 switch_driver
xdrv49 VDDD VSS D49 CK49 GP49 GN49 switch_driver
xdrv50 VDDD VSS D50 CK50 GP50 GN50 switch_driver
xdrv51 VDDD VSS D51 CK51 GP51 GN51 switch_driver
xdrv52 VDDD VSS D52 CK52 GP52 GN52 switch_driver
xdrv53 VDDD VSS D53 CK53 GP53 GN53 switch_driver
xdrv54 VDDD VSS D54 CK54 GP54 GN54 switch_driver
xdrv55 VDDD VSS D55 CK55 GP55 GN55 switch_driver
xdrv56 VDDD VSS D56 CK56 GP56 GN56 switch_driver
xdrv57 VDDD VSS D57 CK57 GP57 GN57 switch_driver
xdrv58 VDDD VSS D58 CK58 GP58 GN58 switch_driver
xdrv59 VDDD VSS D59 CK59 GP59 GN59 switch_driver
xdrv60 VDDD VSS D60 CK60 GP60 GN60 switch_driver
xdrv61 VDDD VSS D61 CK61 GP61 GN61 switch_driver
xdrv62 VDDD VSS D62 CK62 GP62 GN62 switch_driver
xdrv63 VDDD VSS D63 CK63 GP63 GN63 switch_driver
xdrv64 VDDD VSS D64 CK64 GP64 GN64 switch_driver
xdrv65 VDDD VSS D65 CK65 GP65 GN65 switch_driver

.ends driver_row
