* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* BIAS START
* ngspice in hsa mode starts every DC sweep point afresh, and the bias loop then needs
* gmin stepping at each one. A guess near the bias point lets Newton converge directly.
.nodeset v(xdut.vbp)={vdd - 1.32} v(xdut.vbc)={vdd - 1.19}

* reference current from a bench source of 10 Mohm output resistance
iref 0 IREF 31.25u
riref IREF 0 10Meg
ciref IREF 0 1p

* LOADS
vmp IOUTP XP 0
rlp XP HP 50 noisy=0
vhp HP 0 0
clp IOUTP 0 2p
vmn IOUTN XN 0
rln XN HN 50 noisy=0
vhn HN 0 0
cln IOUTN 0 2p
cleaf LEAF 0 5f

xdut VDDA VDDD 0 CLK IREF IOUTP IOUTN LEAF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 D40
+ D41 D42 D43 D44 D45 D46 D47 D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 D63 D64
+ D65 caddis_nest
