* switch drivers and clock tree, clocked transient

* CORNER
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vddd=1.8

.include ../../build/netlist/clock_inverter.spice
.include ../../build/netlist/switch_driver.spice
.include ../../spice/clock_tree.spice

.param iunit=31.25u tr=100p

* SUPPLIES
* The tree and the drivers have their own sources so that each power is measured alone.
VTREE vtree 0 {vddd}
VDRV vdrv 0 {vddd}
VSW vsw 0 {vddd}
VOUTP outp 0 50m
VOUTN outn 0 50m

* CLOCK
* CLK starts high so that every latch is transparent at the operating point.
VCLK clksrc 0 pulse({vddd} 0 {5n-tr/2} {tr} {tr} {5n-tr} 10n)
RCLK clksrc clk 50
XTREE vtree 0 clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 ck32 ck33 ck34 ck35 ck36 ck37 ck38 ck39 ck40 ck41 ck42 ck43 ck44 ck45 ck46 ck47 ck48 ck49 ck50 ck51 ck52 ck53 ck54 ck55 ck56 ck57 ck58 ck59 ck60 ck61 ck62 ck63 ck64 ck65 leaf clock_tree
CLEAF leaf 0 5f $ encoder clock load

* DATA
* D changes 1.5 ns after CLK falls: even drivers toggle on cycles 1 and 3, odd ones on
* cycles 2 and 4. D0 moves 0.3 ns before CLK rises (setup) and D1 0.3 ns after CLK falls
* (hold, the leaf falls near 0.2 ns after the pin).
VD0 dsrc0 0 pwl(0 0 9.65n 0 9.75n {vddd} 29.65n {vddd} 29.75n 0)
RD0 dsrc0 d0 1k
VD1 dsrc1 0 pwl(0 0 15.25n 0 15.35n {vddd} 35.25n {vddd} 35.35n 0)
RD1 dsrc1 d1 1k
VD2 dsrc2 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD2 dsrc2 d2 1k
VD3 dsrc3 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD3 dsrc3 d3 1k
VD4 dsrc4 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD4 dsrc4 d4 1k
VD5 dsrc5 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD5 dsrc5 d5 1k
VD6 dsrc6 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD6 dsrc6 d6 1k
VD7 dsrc7 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD7 dsrc7 d7 1k
VD8 dsrc8 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD8 dsrc8 d8 1k
VD9 dsrc9 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD9 dsrc9 d9 1k
VD10 dsrc10 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD10 dsrc10 d10 1k
VD11 dsrc11 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD11 dsrc11 d11 1k
VD12 dsrc12 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD12 dsrc12 d12 1k
VD13 dsrc13 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD13 dsrc13 d13 1k
VD14 dsrc14 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD14 dsrc14 d14 1k
VD15 dsrc15 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD15 dsrc15 d15 1k
VD16 dsrc16 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD16 dsrc16 d16 1k
VD17 dsrc17 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD17 dsrc17 d17 1k
VD18 dsrc18 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD18 dsrc18 d18 1k
VD19 dsrc19 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD19 dsrc19 d19 1k
VD20 dsrc20 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD20 dsrc20 d20 1k
VD21 dsrc21 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD21 dsrc21 d21 1k
VD22 dsrc22 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD22 dsrc22 d22 1k
VD23 dsrc23 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD23 dsrc23 d23 1k
VD24 dsrc24 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD24 dsrc24 d24 1k
VD25 dsrc25 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD25 dsrc25 d25 1k
VD26 dsrc26 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD26 dsrc26 d26 1k
VD27 dsrc27 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD27 dsrc27 d27 1k
VD28 dsrc28 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD28 dsrc28 d28 1k
VD29 dsrc29 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD29 dsrc29 d29 1k
VD30 dsrc30 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD30 dsrc30 d30 1k
VD31 dsrc31 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD31 dsrc31 d31 1k
VD32 dsrc32 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD32 dsrc32 d32 1k
VD33 dsrc33 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD33 dsrc33 d33 1k
VD34 dsrc34 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD34 dsrc34 d34 1k
VD35 dsrc35 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD35 dsrc35 d35 1k
VD36 dsrc36 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD36 dsrc36 d36 1k
VD37 dsrc37 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD37 dsrc37 d37 1k
VD38 dsrc38 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD38 dsrc38 d38 1k
VD39 dsrc39 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD39 dsrc39 d39 1k
VD40 dsrc40 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD40 dsrc40 d40 1k
VD41 dsrc41 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD41 dsrc41 d41 1k
VD42 dsrc42 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD42 dsrc42 d42 1k
VD43 dsrc43 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD43 dsrc43 d43 1k
VD44 dsrc44 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD44 dsrc44 d44 1k
VD45 dsrc45 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD45 dsrc45 d45 1k
VD46 dsrc46 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD46 dsrc46 d46 1k
VD47 dsrc47 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD47 dsrc47 d47 1k
VD48 dsrc48 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD48 dsrc48 d48 1k
VD49 dsrc49 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD49 dsrc49 d49 1k
VD50 dsrc50 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD50 dsrc50 d50 1k
VD51 dsrc51 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD51 dsrc51 d51 1k
VD52 dsrc52 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD52 dsrc52 d52 1k
VD53 dsrc53 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD53 dsrc53 d53 1k
VD54 dsrc54 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD54 dsrc54 d54 1k
VD55 dsrc55 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD55 dsrc55 d55 1k
VD56 dsrc56 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD56 dsrc56 d56 1k
VD57 dsrc57 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD57 dsrc57 d57 1k
VD58 dsrc58 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD58 dsrc58 d58 1k
VD59 dsrc59 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD59 dsrc59 d59 1k
VD60 dsrc60 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD60 dsrc60 d60 1k
VD61 dsrc61 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD61 dsrc61 d61 1k
VD62 dsrc62 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD62 dsrc62 d62 1k
VD63 dsrc63 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD63 dsrc63 d63 1k
VD64 dsrc64 0 pwl(0 0 6.45n 0 6.55n {vddd} 26.45n {vddd} 26.55n 0)
RD64 dsrc64 d64 1k
VD65 dsrc65 0 pwl(0 0 16.45n 0 16.55n {vddd} 36.45n {vddd} 36.55n 0)
RD65 dsrc65 d65 1k

* DRIVERS AND SWITCH PAIRS
* Every pair is a real lvt switch pair under an ideal unit current. The kit bins
* pfet_01v8_lvt from L = 0.35 um, so the switches are 4/0.35. Pairs 27 and 64 reach the
* outputs through their own sources, so both their channel and drain currents are printed.
XD0 vdrv 0 d0 ck0 gp0 gn0 switch_driver
CWP0 gp0 0 5f $ estimated wire load
CWN0 gn0 0 5f $ estimated wire load
IU0 vsw cs0 {iunit}
XSP0 outp gp0 cs0 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN0 outn gn0 cs0 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD1 vdrv 0 d1 ck1 gp1 gn1 switch_driver
CWP1 gp1 0 5f $ estimated wire load
CWN1 gn1 0 5f $ estimated wire load
IU1 vsw cs1 {iunit}
XSP1 outp gp1 cs1 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN1 outn gn1 cs1 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD2 vdrv 0 d2 ck2 gp2 gn2 switch_driver
CWP2 gp2 0 5f $ estimated wire load
CWN2 gn2 0 5f $ estimated wire load
IU2 vsw cs2 {iunit}
XSP2 outp gp2 cs2 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN2 outn gn2 cs2 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD3 vdrv 0 d3 ck3 gp3 gn3 switch_driver
CWP3 gp3 0 5f $ estimated wire load
CWN3 gn3 0 5f $ estimated wire load
IU3 vsw cs3 {iunit}
XSP3 outp gp3 cs3 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN3 outn gn3 cs3 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD4 vdrv 0 d4 ck4 gp4 gn4 switch_driver
CWP4 gp4 0 5f $ estimated wire load
CWN4 gn4 0 5f $ estimated wire load
IU4 vsw cs4 {iunit}
XSP4 outp gp4 cs4 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN4 outn gn4 cs4 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD5 vdrv 0 d5 ck5 gp5 gn5 switch_driver
CWP5 gp5 0 5f $ estimated wire load
CWN5 gn5 0 5f $ estimated wire load
IU5 vsw cs5 {iunit}
XSP5 outp gp5 cs5 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN5 outn gn5 cs5 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD6 vdrv 0 d6 ck6 gp6 gn6 switch_driver
CWP6 gp6 0 5f $ estimated wire load
CWN6 gn6 0 5f $ estimated wire load
IU6 vsw cs6 {iunit}
XSP6 outp gp6 cs6 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN6 outn gn6 cs6 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD7 vdrv 0 d7 ck7 gp7 gn7 switch_driver
CWP7 gp7 0 5f $ estimated wire load
CWN7 gn7 0 5f $ estimated wire load
IU7 vsw cs7 {iunit}
XSP7 outp gp7 cs7 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN7 outn gn7 cs7 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD8 vdrv 0 d8 ck8 gp8 gn8 switch_driver
CWP8 gp8 0 5f $ estimated wire load
CWN8 gn8 0 5f $ estimated wire load
IU8 vsw cs8 {iunit}
XSP8 outp gp8 cs8 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN8 outn gn8 cs8 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD9 vdrv 0 d9 ck9 gp9 gn9 switch_driver
CWP9 gp9 0 5f $ estimated wire load
CWN9 gn9 0 5f $ estimated wire load
IU9 vsw cs9 {iunit}
XSP9 outp gp9 cs9 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN9 outn gn9 cs9 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD10 vdrv 0 d10 ck10 gp10 gn10 switch_driver
CWP10 gp10 0 5f $ estimated wire load
CWN10 gn10 0 5f $ estimated wire load
IU10 vsw cs10 {iunit}
XSP10 outp gp10 cs10 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN10 outn gn10 cs10 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD11 vdrv 0 d11 ck11 gp11 gn11 switch_driver
CWP11 gp11 0 5f $ estimated wire load
CWN11 gn11 0 5f $ estimated wire load
IU11 vsw cs11 {iunit}
XSP11 outp gp11 cs11 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN11 outn gn11 cs11 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD12 vdrv 0 d12 ck12 gp12 gn12 switch_driver
CWP12 gp12 0 5f $ estimated wire load
CWN12 gn12 0 5f $ estimated wire load
IU12 vsw cs12 {iunit}
XSP12 outp gp12 cs12 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN12 outn gn12 cs12 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD13 vdrv 0 d13 ck13 gp13 gn13 switch_driver
CWP13 gp13 0 5f $ estimated wire load
CWN13 gn13 0 5f $ estimated wire load
IU13 vsw cs13 {iunit}
XSP13 outp gp13 cs13 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN13 outn gn13 cs13 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD14 vdrv 0 d14 ck14 gp14 gn14 switch_driver
CWP14 gp14 0 5f $ estimated wire load
CWN14 gn14 0 5f $ estimated wire load
IU14 vsw cs14 {iunit}
XSP14 outp gp14 cs14 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN14 outn gn14 cs14 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD15 vdrv 0 d15 ck15 gp15 gn15 switch_driver
CWP15 gp15 0 5f $ estimated wire load
CWN15 gn15 0 5f $ estimated wire load
IU15 vsw cs15 {iunit}
XSP15 outp gp15 cs15 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN15 outn gn15 cs15 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD16 vdrv 0 d16 ck16 gp16 gn16 switch_driver
CWP16 gp16 0 5f $ estimated wire load
CWN16 gn16 0 5f $ estimated wire load
IU16 vsw cs16 {iunit}
XSP16 outp gp16 cs16 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN16 outn gn16 cs16 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD17 vdrv 0 d17 ck17 gp17 gn17 switch_driver
CWP17 gp17 0 5f $ estimated wire load
CWN17 gn17 0 5f $ estimated wire load
IU17 vsw cs17 {iunit}
XSP17 outp gp17 cs17 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN17 outn gn17 cs17 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD18 vdrv 0 d18 ck18 gp18 gn18 switch_driver
CWP18 gp18 0 5f $ estimated wire load
CWN18 gn18 0 5f $ estimated wire load
IU18 vsw cs18 {iunit}
XSP18 outp gp18 cs18 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN18 outn gn18 cs18 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD19 vdrv 0 d19 ck19 gp19 gn19 switch_driver
CWP19 gp19 0 5f $ estimated wire load
CWN19 gn19 0 5f $ estimated wire load
IU19 vsw cs19 {iunit}
XSP19 outp gp19 cs19 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN19 outn gn19 cs19 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD20 vdrv 0 d20 ck20 gp20 gn20 switch_driver
CWP20 gp20 0 5f $ estimated wire load
CWN20 gn20 0 5f $ estimated wire load
IU20 vsw cs20 {iunit}
XSP20 outp gp20 cs20 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN20 outn gn20 cs20 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD21 vdrv 0 d21 ck21 gp21 gn21 switch_driver
CWP21 gp21 0 5f $ estimated wire load
CWN21 gn21 0 5f $ estimated wire load
IU21 vsw cs21 {iunit}
XSP21 outp gp21 cs21 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN21 outn gn21 cs21 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD22 vdrv 0 d22 ck22 gp22 gn22 switch_driver
CWP22 gp22 0 5f $ estimated wire load
CWN22 gn22 0 5f $ estimated wire load
IU22 vsw cs22 {iunit}
XSP22 outp gp22 cs22 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN22 outn gn22 cs22 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD23 vdrv 0 d23 ck23 gp23 gn23 switch_driver
CWP23 gp23 0 5f $ estimated wire load
CWN23 gn23 0 5f $ estimated wire load
IU23 vsw cs23 {iunit}
XSP23 outp gp23 cs23 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN23 outn gn23 cs23 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD24 vdrv 0 d24 ck24 gp24 gn24 switch_driver
CWP24 gp24 0 5f $ estimated wire load
CWN24 gn24 0 5f $ estimated wire load
IU24 vsw cs24 {iunit}
XSP24 outp gp24 cs24 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN24 outn gn24 cs24 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD25 vdrv 0 d25 ck25 gp25 gn25 switch_driver
CWP25 gp25 0 5f $ estimated wire load
CWN25 gn25 0 5f $ estimated wire load
IU25 vsw cs25 {iunit}
XSP25 outp gp25 cs25 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN25 outn gn25 cs25 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD26 vdrv 0 d26 ck26 gp26 gn26 switch_driver
CWP26 gp26 0 5f $ estimated wire load
CWN26 gn26 0 5f $ estimated wire load
IU26 vsw cs26 {iunit}
XSP26 outp gp26 cs26 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN26 outn gn26 cs26 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD27 vdrv 0 d27 ck27 gp27 gn27 switch_driver
CWP27 gp27 0 5f $ estimated wire load
CWN27 gn27 0 5f $ estimated wire load
IU27 vsw cs27 {iunit}
XSP27 dp27 gp27 cs27 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN27 dn27 gn27 cs27 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
VMP27 dp27 outp 0
VMN27 dn27 outn 0
XD28 vdrv 0 d28 ck28 gp28 gn28 switch_driver
CWP28 gp28 0 5f $ estimated wire load
CWN28 gn28 0 5f $ estimated wire load
IU28 vsw cs28 {iunit}
XSP28 outp gp28 cs28 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN28 outn gn28 cs28 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD29 vdrv 0 d29 ck29 gp29 gn29 switch_driver
CWP29 gp29 0 5f $ estimated wire load
CWN29 gn29 0 5f $ estimated wire load
IU29 vsw cs29 {iunit}
XSP29 outp gp29 cs29 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN29 outn gn29 cs29 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD30 vdrv 0 d30 ck30 gp30 gn30 switch_driver
CWP30 gp30 0 5f $ estimated wire load
CWN30 gn30 0 5f $ estimated wire load
IU30 vsw cs30 {iunit}
XSP30 outp gp30 cs30 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN30 outn gn30 cs30 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD31 vdrv 0 d31 ck31 gp31 gn31 switch_driver
CWP31 gp31 0 5f $ estimated wire load
CWN31 gn31 0 5f $ estimated wire load
IU31 vsw cs31 {iunit}
XSP31 outp gp31 cs31 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN31 outn gn31 cs31 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD32 vdrv 0 d32 ck32 gp32 gn32 switch_driver
CWP32 gp32 0 5f $ estimated wire load
CWN32 gn32 0 5f $ estimated wire load
IU32 vsw cs32 {iunit}
XSP32 outp gp32 cs32 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN32 outn gn32 cs32 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD33 vdrv 0 d33 ck33 gp33 gn33 switch_driver
CWP33 gp33 0 5f $ estimated wire load
CWN33 gn33 0 5f $ estimated wire load
IU33 vsw cs33 {iunit}
XSP33 outp gp33 cs33 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN33 outn gn33 cs33 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD34 vdrv 0 d34 ck34 gp34 gn34 switch_driver
CWP34 gp34 0 5f $ estimated wire load
CWN34 gn34 0 5f $ estimated wire load
IU34 vsw cs34 {iunit}
XSP34 outp gp34 cs34 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN34 outn gn34 cs34 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD35 vdrv 0 d35 ck35 gp35 gn35 switch_driver
CWP35 gp35 0 5f $ estimated wire load
CWN35 gn35 0 5f $ estimated wire load
IU35 vsw cs35 {iunit}
XSP35 outp gp35 cs35 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN35 outn gn35 cs35 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD36 vdrv 0 d36 ck36 gp36 gn36 switch_driver
CWP36 gp36 0 5f $ estimated wire load
CWN36 gn36 0 5f $ estimated wire load
IU36 vsw cs36 {iunit}
XSP36 outp gp36 cs36 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN36 outn gn36 cs36 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD37 vdrv 0 d37 ck37 gp37 gn37 switch_driver
CWP37 gp37 0 5f $ estimated wire load
CWN37 gn37 0 5f $ estimated wire load
IU37 vsw cs37 {iunit}
XSP37 outp gp37 cs37 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN37 outn gn37 cs37 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD38 vdrv 0 d38 ck38 gp38 gn38 switch_driver
CWP38 gp38 0 5f $ estimated wire load
CWN38 gn38 0 5f $ estimated wire load
IU38 vsw cs38 {iunit}
XSP38 outp gp38 cs38 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN38 outn gn38 cs38 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD39 vdrv 0 d39 ck39 gp39 gn39 switch_driver
CWP39 gp39 0 5f $ estimated wire load
CWN39 gn39 0 5f $ estimated wire load
IU39 vsw cs39 {iunit}
XSP39 outp gp39 cs39 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN39 outn gn39 cs39 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD40 vdrv 0 d40 ck40 gp40 gn40 switch_driver
CWP40 gp40 0 5f $ estimated wire load
CWN40 gn40 0 5f $ estimated wire load
IU40 vsw cs40 {iunit}
XSP40 outp gp40 cs40 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN40 outn gn40 cs40 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD41 vdrv 0 d41 ck41 gp41 gn41 switch_driver
CWP41 gp41 0 5f $ estimated wire load
CWN41 gn41 0 5f $ estimated wire load
IU41 vsw cs41 {iunit}
XSP41 outp gp41 cs41 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN41 outn gn41 cs41 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD42 vdrv 0 d42 ck42 gp42 gn42 switch_driver
CWP42 gp42 0 5f $ estimated wire load
CWN42 gn42 0 5f $ estimated wire load
IU42 vsw cs42 {iunit}
XSP42 outp gp42 cs42 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN42 outn gn42 cs42 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD43 vdrv 0 d43 ck43 gp43 gn43 switch_driver
CWP43 gp43 0 5f $ estimated wire load
CWN43 gn43 0 5f $ estimated wire load
IU43 vsw cs43 {iunit}
XSP43 outp gp43 cs43 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN43 outn gn43 cs43 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD44 vdrv 0 d44 ck44 gp44 gn44 switch_driver
CWP44 gp44 0 5f $ estimated wire load
CWN44 gn44 0 5f $ estimated wire load
IU44 vsw cs44 {iunit}
XSP44 outp gp44 cs44 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN44 outn gn44 cs44 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD45 vdrv 0 d45 ck45 gp45 gn45 switch_driver
CWP45 gp45 0 5f $ estimated wire load
CWN45 gn45 0 5f $ estimated wire load
IU45 vsw cs45 {iunit}
XSP45 outp gp45 cs45 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN45 outn gn45 cs45 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD46 vdrv 0 d46 ck46 gp46 gn46 switch_driver
CWP46 gp46 0 5f $ estimated wire load
CWN46 gn46 0 5f $ estimated wire load
IU46 vsw cs46 {iunit}
XSP46 outp gp46 cs46 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN46 outn gn46 cs46 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD47 vdrv 0 d47 ck47 gp47 gn47 switch_driver
CWP47 gp47 0 5f $ estimated wire load
CWN47 gn47 0 5f $ estimated wire load
IU47 vsw cs47 {iunit}
XSP47 outp gp47 cs47 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN47 outn gn47 cs47 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD48 vdrv 0 d48 ck48 gp48 gn48 switch_driver
CWP48 gp48 0 5f $ estimated wire load
CWN48 gn48 0 5f $ estimated wire load
IU48 vsw cs48 {iunit}
XSP48 outp gp48 cs48 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN48 outn gn48 cs48 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD49 vdrv 0 d49 ck49 gp49 gn49 switch_driver
CWP49 gp49 0 5f $ estimated wire load
CWN49 gn49 0 5f $ estimated wire load
IU49 vsw cs49 {iunit}
XSP49 outp gp49 cs49 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN49 outn gn49 cs49 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD50 vdrv 0 d50 ck50 gp50 gn50 switch_driver
CWP50 gp50 0 5f $ estimated wire load
CWN50 gn50 0 5f $ estimated wire load
IU50 vsw cs50 {iunit}
XSP50 outp gp50 cs50 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN50 outn gn50 cs50 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD51 vdrv 0 d51 ck51 gp51 gn51 switch_driver
CWP51 gp51 0 5f $ estimated wire load
CWN51 gn51 0 5f $ estimated wire load
IU51 vsw cs51 {iunit}
XSP51 outp gp51 cs51 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN51 outn gn51 cs51 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD52 vdrv 0 d52 ck52 gp52 gn52 switch_driver
CWP52 gp52 0 5f $ estimated wire load
CWN52 gn52 0 5f $ estimated wire load
IU52 vsw cs52 {iunit}
XSP52 outp gp52 cs52 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN52 outn gn52 cs52 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD53 vdrv 0 d53 ck53 gp53 gn53 switch_driver
CWP53 gp53 0 5f $ estimated wire load
CWN53 gn53 0 5f $ estimated wire load
IU53 vsw cs53 {iunit}
XSP53 outp gp53 cs53 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN53 outn gn53 cs53 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD54 vdrv 0 d54 ck54 gp54 gn54 switch_driver
CWP54 gp54 0 5f $ estimated wire load
CWN54 gn54 0 5f $ estimated wire load
IU54 vsw cs54 {iunit}
XSP54 outp gp54 cs54 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN54 outn gn54 cs54 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD55 vdrv 0 d55 ck55 gp55 gn55 switch_driver
CWP55 gp55 0 5f $ estimated wire load
CWN55 gn55 0 5f $ estimated wire load
IU55 vsw cs55 {iunit}
XSP55 outp gp55 cs55 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN55 outn gn55 cs55 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD56 vdrv 0 d56 ck56 gp56 gn56 switch_driver
CWP56 gp56 0 5f $ estimated wire load
CWN56 gn56 0 5f $ estimated wire load
IU56 vsw cs56 {iunit}
XSP56 outp gp56 cs56 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN56 outn gn56 cs56 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD57 vdrv 0 d57 ck57 gp57 gn57 switch_driver
CWP57 gp57 0 5f $ estimated wire load
CWN57 gn57 0 5f $ estimated wire load
IU57 vsw cs57 {iunit}
XSP57 outp gp57 cs57 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN57 outn gn57 cs57 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD58 vdrv 0 d58 ck58 gp58 gn58 switch_driver
CWP58 gp58 0 5f $ estimated wire load
CWN58 gn58 0 5f $ estimated wire load
IU58 vsw cs58 {iunit}
XSP58 outp gp58 cs58 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN58 outn gn58 cs58 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD59 vdrv 0 d59 ck59 gp59 gn59 switch_driver
CWP59 gp59 0 5f $ estimated wire load
CWN59 gn59 0 5f $ estimated wire load
IU59 vsw cs59 {iunit}
XSP59 outp gp59 cs59 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN59 outn gn59 cs59 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD60 vdrv 0 d60 ck60 gp60 gn60 switch_driver
CWP60 gp60 0 5f $ estimated wire load
CWN60 gn60 0 5f $ estimated wire load
IU60 vsw cs60 {iunit}
XSP60 outp gp60 cs60 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN60 outn gn60 cs60 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD61 vdrv 0 d61 ck61 gp61 gn61 switch_driver
CWP61 gp61 0 5f $ estimated wire load
CWN61 gn61 0 5f $ estimated wire load
IU61 vsw cs61 {iunit}
XSP61 outp gp61 cs61 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN61 outn gn61 cs61 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD62 vdrv 0 d62 ck62 gp62 gn62 switch_driver
CWP62 gp62 0 5f $ estimated wire load
CWN62 gn62 0 5f $ estimated wire load
IU62 vsw cs62 {iunit}
XSP62 outp gp62 cs62 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN62 outn gn62 cs62 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD63 vdrv 0 d63 ck63 gp63 gn63 switch_driver
CWP63 gp63 0 5f $ estimated wire load
CWN63 gn63 0 5f $ estimated wire load
IU63 vsw cs63 {iunit}
XSP63 outp gp63 cs63 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN63 outn gn63 cs63 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XD64 vdrv 0 d64 ck64 gp64 gn64 switch_driver
CWP64 gp64 0 5f $ estimated wire load
CWN64 gn64 0 5f $ estimated wire load
IU64 vsw cs64 {iunit}
XSP64 dp64 gp64 cs64 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN64 dn64 gn64 cs64 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
VMP64 dp64 outp 0
VMN64 dn64 outn 0
XD65 vdrv 0 d65 ck65 gp65 gn65 switch_driver
CWP65 gp65 0 5f $ estimated wire load
CWN65 gn65 0 5f $ estimated wire load
IU65 vsw cs65 {iunit}
XSP65 outp gp65 cs65 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
XSN65 outn gn65 cs65 vsw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
set numdgt=4
save v(clk) v(leaf) v(vtree) i(vtree) i(vdrv) v(gp0) v(gp1) v(gn1)
save v(gp27) v(gn27) v(cs27) i(vmp27) i(vmn27) v(gp64) v(gn64) v(cs64) i(vmp64) i(vmn64)
save @m.xsp27.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsn27.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xsp64.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsn64.msky130_fd_pr__pfet_01v8_lvt[id]
let k = 0
while k < 66
  save v(ck$&k) v(gp$&k) v(gn$&k)
  let k = k + 1
end

* OPERATING POINT
* CLK is high and every D is low, so every GP must sit at VDDD and every GN at 0 V.
op
let half = 0.5*v(vtree)
let oplow = 0
let k = 0
while k < 66
  if v(gp$&k) < 0.9*v(vtree)
    let oplow = oplow + 1
  end
  if v(gn$&k) > 0.1*v(vtree)
    let oplow = oplow + 1
  end
  let k = k + 1
end
echo "op_bad_outputs $&oplow"

tran 2p 50n 0 5p
let half = 0.5*v(vtree)[0]
let iunit = 31.25u

* TREE
meas tran tclk1 when v(clk)=$&half rise=1
meas tran tclk2 when v(clk)=$&half rise=2
meas tran tclk3 when v(clk)=$&half rise=3
meas tran tclk4 when v(clk)=$&half rise=4
meas tran tclkf2 when v(clk)=$&half fall=2
let rmin = 1
let rmax = 0
let fmin = 1
let fmax = 0
let misses = 0
let k = 0
while k < 66
  let tckr = -1
  let tckf = -1
  meas tran tckr when v(ck$&k)=$&half rise=2
  meas tran tckf when v(ck$&k)=$&half fall=2
  if tckr < 0
    let misses = misses + 1
  end
  if tckf < 0
    let misses = misses + 1
  end
  if tckr < rmin
    let rmin = tckr
  end
  if tckr > rmax
    let rmax = tckr
  end
  if tckf < fmin
    let fmin = tckf
  end
  if tckf > fmax
    let fmax = tckf
  end
  let k = k + 1
end
meas tran tleaf when v(leaf)=$&half rise=2
meas tran tleaff when v(leaf)=$&half fall=2
let tree_rise_ps = (rmax - tclk2)*1e12
let tree_fall_ps = (fmax - tclkf2)*1e12
let skew_rise_ps = (rmax - rmin)*1e12
let skew_fall_ps = (fmax - fmin)*1e12
let leaf_rise_ps = (tleaf - tclk2)*1e12
let leaf_fall_ps = (tleaff - tclkf2)*1e12

* DRIVER 64, D RISES FOR THE 10 NS EDGE AND FALLS FOR THE 30 NS EDGE
meas tran a64f when v(gp64)=$&half fall=1
meas tran a64r when v(gn64)=$&half rise=1
meas tran a64i when i(vmp64)=$&iunit/2 rise=1
meas tran a64v0 find v(cs64) at=9.9n
meas tran a64vmin min v(cs64) from=10n to=12.5n
meas tran a64vmax max v(cs64) from=10n to=12.5n
let ipair64 = i(vmp64) + i(vmn64)
meas tran a64ip min ipair64 from=10n to=12.5n
let chan64 = abs(@m.xsp64.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsn64.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran a64ch min chan64 from=10n to=12.5n
meas tran b64f when v(gn64)=$&half fall=1
meas tran b64r when v(gp64)=$&half rise=1
meas tran b64i when i(vmn64)=$&iunit/2 rise=1
meas tran b64v0 find v(cs64) at=29.9n
meas tran b64vmin min v(cs64) from=30n to=32.5n
meas tran b64vmax max v(cs64) from=30n to=32.5n
meas tran b64ip min ipair64 from=30n to=32.5n
meas tran b64ch min chan64 from=30n to=32.5n

* DRIVER 27, D RISES FOR THE 20 NS EDGE AND FALLS FOR THE 40 NS EDGE
meas tran a27f when v(gp27)=$&half fall=1
meas tran a27r when v(gn27)=$&half rise=1
meas tran a27i when i(vmp27)=$&iunit/2 rise=1
meas tran a27v0 find v(cs27) at=19.9n
meas tran a27vmin min v(cs27) from=20n to=22.5n
meas tran a27vmax max v(cs27) from=20n to=22.5n
let ipair27 = i(vmp27) + i(vmn27)
meas tran a27ip min ipair27 from=20n to=22.5n
let chan27 = abs(@m.xsp27.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xsn27.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran a27ch min chan27 from=20n to=22.5n
meas tran b27f when v(gn27)=$&half fall=1
meas tran b27r when v(gp27)=$&half rise=1
meas tran b27i when i(vmn27)=$&iunit/2 rise=1
meas tran b27v0 find v(cs27) at=39.9n
meas tran b27vmin min v(cs27) from=40n to=42.5n
meas tran b27vmax max v(cs27) from=40n to=42.5n
meas tran b27ip min ipair27 from=40n to=42.5n
meas tran b27ch min chan27 from=40n to=42.5n

* SETUP AND HOLD
* D0 arrives 0.3 ns before the 10 ns edge and must pass on it. D1 moves 0.3 ns after the
* 15 ns fall and must wait for the 20 ns edge.
meas tran s0 when v(gp0)=$&half fall=1
meas tran h1early find v(gp1) at=19.9n
meas tran h1late find v(gp1) at=21.5n

* POWER
meas tran itree avg i(vtree) from=10n to=50n
meas tran idrv avg i(vdrv) from=10n to=50n

* RESULTS
let clk_to_gfall_ps = (max(a64f - tclk1, max(b64f - tclk3, max(a27f - tclk2, b27f - tclk4))))*1e12
let clk_to_grise_ps = (max(a64r - tclk1, max(b64r - tclk3, max(a27r - tclk2, b27r - tclk4))))*1e12
let clk_to_current_ps = (max(a64i - tclk1, max(b64i - tclk3, max(a27i - tclk2, b27i - tclk4))))*1e12
let node_drop_mv = 1e3*max(max(a64v0 - a64vmin, b64v0 - b64vmin), max(a27v0 - a27vmin, b27v0 - b27vmin))
let node_rise_mv = 1e3*max(max(a64vmax - a64v0, b64vmax - b64v0), max(a27vmax - a27v0, b27vmax - b27v0))
let pair_drain_min_pct = 100*min(min(a64ip, b64ip), min(a27ip, b27ip))/iunit
let pair_channel_min_pct = 100*min(min(a64ch, b64ch), min(a27ch, b27ch))/iunit
let setup_clk_to_gp_ps = (s0 - tclk1)*1e12
let hold_ok = 0
if h1early > half
  if h1late < half
    let hold_ok = 1
  end
end
let tree_mw = -1e3*itree*v(vtree)[0]
let drivers_mw = -1e3*idrv*v(vtree)[0]
echo
echo "ck_edges_missing $&misses"
echo "tree_delay_rise_ps $&tree_rise_ps"
echo "tree_delay_fall_ps $&tree_fall_ps"
echo "skew_rise_ps $&skew_rise_ps"
echo "skew_fall_ps $&skew_fall_ps"
echo "leaf_delay_rise_ps $&leaf_rise_ps"
echo "leaf_delay_fall_ps $&leaf_fall_ps"
echo "clk_to_falling_gate_ps $&clk_to_gfall_ps"
echo "clk_to_rising_gate_ps $&clk_to_grise_ps"
echo "clk_to_half_current_ps $&clk_to_current_ps"
echo "node_drop_mv $&node_drop_mv"
echo "node_rise_mv $&node_rise_mv"
echo "pair_channel_min_pct $&pair_channel_min_pct"
echo "pair_drain_min_pct $&pair_drain_min_pct"
echo "setup_clk_to_gp_ps $&setup_clk_to_gp_ps"
echo "hold_ok $&hold_ok"
echo "tree_power_mw $&tree_mw"
echo "drivers_power_mw $&drivers_mw"
.endc

.end
