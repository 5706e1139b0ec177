v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -200 -400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=CK}
C {devices/opin.sym} -200 -280 0 0 {name=p5 lab=GP}
C {devices/opin.sym} -200 -240 0 0 {name=p6 lab=GN}
T {LATCH, TRANSPARENT WHILE CK IS HIGH} -40 -80 0 0 0.3 0.3 {}
T {GP STAGE} 380 -80 0 0 0.3 0.3 {}
T {GN STAGE} 800 -80 0 0 0.3 0.3 {}
T {Each output rises once the other has fallen through its detector's trip point (MS*), and the
follower MF* makes the first part of the rise, so the switch pair crosses low.} -40 1960 0 0 0.3 0.3 {}
T {Each output drives one line of the switch row, 11 to 19 fF with the switch gate and about
30 ohm of metal2 (tests/cases/driver_line.sp).} -40 2060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDN
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_0 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 0 2 0 {name=l0_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l0_2 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 30 2 0 {name=l0_3 sig_type=std_logic lab=VSS}
T {3x min, so that DB holds against the write kickback and turn-off keeps pace with turn-on} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MDP
L=0.15
W=2.52
nf=1
mult=1
ad=0.7308
as=0.7308
pd=5.62
ps=5.62
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 140 0 0 {name=l1_0 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 140 2 0 {name=l1_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 170 2 0 {name=l1_2 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 110 2 0 {name=l1_3 sig_type=std_logic lab=VDDD}
T {twice the nfet width for equal edges} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MCK
L=0.15
W=2.5
nf=1
mult=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 420 0 0 {name=l2_0 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 420 2 0 {name=l2_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 390 2 0 {name=l2_2 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 20 450 2 0 {name=l2_3 sig_type=std_logic lab=VSS}
T {stack of 2.5 overrides the 1.05 keeper at ss, with the area that the random delay asks} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MWD
L=0.15
W=2.5
nf=1
mult=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 560 0 0 {name=l3_0 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 560 2 0 {name=l3_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 530 2 0 {name=l3_2 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 590 2 0 {name=l3_3 sig_type=std_logic lab=FOOT}
T {write, sized with MCK} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MWB
L=0.15
W=2.5
nf=1
mult=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 700 0 0 {name=l4_0 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 20 700 2 0 {name=l4_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 670 2 0 {name=l4_2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 730 2 0 {name=l4_3 sig_type=std_logic lab=FOOT}
T {write, sized with MCK} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MKXN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 980 0 0 {name=l5_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 980 2 0 {name=l5_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 950 2 0 {name=l5_2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 1010 2 0 {name=l5_3 sig_type=std_logic lab=VSS}
T {min size keeper} 60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MKXP
L=0.15
W=1.05
nf=1
mult=1
ad=0.3045
as=0.3045
pd=2.68
ps=2.68
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l6_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 1120 2 0 {name=l6_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l6_2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 1090 2 0 {name=l6_3 sig_type=std_logic lab=VDDD}
T {keeper, lifts X, 1.05 because at 0.42 its spread led the turn-on delay} 60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MKBN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l7_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 1260 2 0 {name=l7_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l7_2 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 1290 2 0 {name=l7_3 sig_type=std_logic lab=VSS}
T {min size keeper} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MKBP
L=0.15
W=1.05
nf=1
mult=1
ad=0.3045
as=0.3045
pd=2.68
ps=2.68
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l8_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l8_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l8_2 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l8_3 sig_type=std_logic lab=VDDD}
T {keeper, lifts XB, as MKXP} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MAPN1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 0 0 0 {name=l9_0 sig_type=std_logic lab=XBBUF}
C {devices/lab_pin.sym} 440 0 2 0 {name=l9_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -30 2 0 {name=l9_2 sig_type=std_logic lab=APM}
C {devices/lab_pin.sym} 440 30 2 0 {name=l9_3 sig_type=std_logic lab=VSS}
T {0.84 at L=0.15, AP falls in time for the GP rise} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 140 0 0 {name=MAPN2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 140 0 0 {name=l10_0 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 440 140 2 0 {name=l10_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 110 2 0 {name=l10_2 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 170 2 0 {name=l10_3 sig_type=std_logic lab=APM}
T {as MAPN1} 480 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 280 0 0 {name=MAPP1
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 280 0 0 {name=l11_0 sig_type=std_logic lab=XBBUF}
C {devices/lab_pin.sym} 440 280 2 0 {name=l11_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 310 2 0 {name=l11_2 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 250 2 0 {name=l11_3 sig_type=std_logic lab=VDDD}
T {4, its spread sets the start of the GP fall and with it the turn-on delay} 480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=MAPP2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 420 0 0 {name=l12_0 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 440 420 2 0 {name=l12_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 450 2 0 {name=l12_2 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 390 2 0 {name=l12_3 sig_type=std_logic lab=VDDD}
T {min size} 480 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=MOPN
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 700 0 0 {name=l13_0 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 700 2 0 {name=l13_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 670 2 0 {name=l13_2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 730 2 0 {name=l13_3 sig_type=std_logic lab=VSS}
T {2 for the 11 to 19 fF line: a faster fall drags the common node at ss_cold, a slower one crosses high at ff_hot} 480 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 840 0 0 {name=MOPP
L=0.2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 840 0 0 {name=l14_0 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 840 2 0 {name=l14_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 870 2 0 {name=l14_2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 810 2 0 {name=l14_3 sig_type=std_logic lab=VDDD}
T {1/0.2 finishes the GP rise after the follower} 480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1120 0 0 {name=MEPP
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l15_0 sig_type=std_logic lab=XBUF}
C {devices/lab_pin.sym} 440 1120 2 0 {name=l15_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 1150 2 0 {name=l15_2 sig_type=std_logic lab=GPE}
C {devices/lab_pin.sym} 440 1090 2 0 {name=l15_3 sig_type=std_logic lab=VDDD}
T {1.68 holds GPE while the follower lifts GP} 480 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1260 0 0 {name=MFPN
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l16_0 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 440 1260 2 0 {name=l16_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1230 2 0 {name=l16_2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 1290 2 0 {name=l16_3 sig_type=std_logic lab=GPE}
T {1.3 lifts GP through the switch threshold while GN lands} 480 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1540 0 0 {name=MSPN
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l17_0 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 1540 2 0 {name=l17_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1510 2 0 {name=l17_2 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 440 1570 2 0 {name=l17_3 sig_type=std_logic lab=VSS}
T {3 vs MSPP, trip point near the nfet threshold, so GPLOW rises later at ff_hot} 480 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1680 0 0 {name=MSPP
L=0.35
W=2.5
nf=1
mult=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l18_0 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 1680 2 0 {name=l18_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 1710 2 0 {name=l18_2 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 440 1650 2 0 {name=l18_3 sig_type=std_logic lab=VDDD}
T {lvt so that GPLOW rises before GP lands at ss_cold, 2.5 holds the crossing up behind the faster AP} 480 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MANN1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19_0 sig_type=std_logic lab=XBUF}
C {devices/lab_pin.sym} 860 0 2 0 {name=l19_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -30 2 0 {name=l19_2 sig_type=std_logic lab=ANM}
C {devices/lab_pin.sym} 860 30 2 0 {name=l19_3 sig_type=std_logic lab=VSS}
T {as MAPN1} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=MANN2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 140 0 0 {name=l20_0 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 860 140 2 0 {name=l20_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 110 2 0 {name=l20_2 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 170 2 0 {name=l20_3 sig_type=std_logic lab=ANM}
T {as MAPN1} 900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 280 0 0 {name=MANP1
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 280 0 0 {name=l21_0 sig_type=std_logic lab=XBUF}
C {devices/lab_pin.sym} 860 280 2 0 {name=l21_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 310 2 0 {name=l21_2 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 250 2 0 {name=l21_3 sig_type=std_logic lab=VDDD}
T {as MAPP1} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=MANP2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 420 0 0 {name=l22_0 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 860 420 2 0 {name=l22_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 450 2 0 {name=l22_2 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 390 2 0 {name=l22_3 sig_type=std_logic lab=VDDD}
T {min size} 900 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MONN
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 700 0 0 {name=l23_0 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 700 2 0 {name=l23_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 670 2 0 {name=l23_2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 730 2 0 {name=l23_3 sig_type=std_logic lab=VSS}
T {as MOPN} 900 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MONP
L=0.2
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 840 0 0 {name=l24_0 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 840 2 0 {name=l24_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 870 2 0 {name=l24_2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 810 2 0 {name=l24_3 sig_type=std_logic lab=VDDD}
T {as MOPP} 900 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1120 0 0 {name=MENP
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l25_0 sig_type=std_logic lab=XBBUF}
C {devices/lab_pin.sym} 860 1120 2 0 {name=l25_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 1150 2 0 {name=l25_2 sig_type=std_logic lab=GNE}
C {devices/lab_pin.sym} 860 1090 2 0 {name=l25_3 sig_type=std_logic lab=VDDD}
T {as MEPP} 900 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1260 0 0 {name=MFNN
L=0.15
W=1.3
nf=1
mult=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1260 0 0 {name=l26_0 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 860 1260 2 0 {name=l26_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1230 2 0 {name=l26_2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 1290 2 0 {name=l26_3 sig_type=std_logic lab=GNE}
T {as MFPN} 900 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MSNN
L=0.15
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l27_0 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 1540 2 0 {name=l27_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1510 2 0 {name=l27_2 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 860 1570 2 0 {name=l27_3 sig_type=std_logic lab=VSS}
T {as MSPN} 900 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1680 0 0 {name=MSNP
L=0.35
W=2.5
nf=1
mult=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l28_0 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 1680 2 0 {name=l28_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 1710 2 0 {name=l28_2 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 860 1650 2 0 {name=l28_3 sig_type=std_logic lab=VDDD}
T {as MSPP} 900 1670 0 0 0.2 0.2 {}
T {LATCH BUFFERS} 1220 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MIXN
L=0.15
W=1.05
nf=1
mult=1
ad=0.3045
as=0.3045
pd=2.68
ps=2.68
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l29_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1280 0 2 0 {name=l29_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -30 2 0 {name=l29_2 sig_type=std_logic lab=XINV}
C {devices/lab_pin.sym} 1280 30 2 0 {name=l29_3 sig_type=std_logic lab=VSS}
T {1.05, the 0.42 nfet's 58 mV threshold spread at ss_cold led the random delay} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 140 0 0 {name=MIXP
L=0.15
W=2.1
nf=1
mult=1
ad=0.609
as=0.609
pd=4.78
ps=4.78
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l30_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1280 140 2 0 {name=l30_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1280 170 2 0 {name=l30_2 sig_type=std_logic lab=XINV}
C {devices/lab_pin.sym} 1280 110 2 0 {name=l30_3 sig_type=std_logic lab=VDDD}
T {twice the nfet width} 1320 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 280 0 0 {name=MBXN
L=0.15
W=2.1
nf=1
mult=1
ad=0.609
as=0.609
pd=4.78
ps=4.78
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l31_0 sig_type=std_logic lab=XINV}
C {devices/lab_pin.sym} 1280 280 2 0 {name=l31_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 250 2 0 {name=l31_2 sig_type=std_logic lab=XBUF}
C {devices/lab_pin.sym} 1280 310 2 0 {name=l31_3 sig_type=std_logic lab=VSS}
T {2.1/4 drives the 6.5 um of NAND and supply gates on XBUF} 1320 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 420 0 0 {name=MBXP
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l32_0 sig_type=std_logic lab=XINV}
C {devices/lab_pin.sym} 1280 420 2 0 {name=l32_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1280 450 2 0 {name=l32_2 sig_type=std_logic lab=XBUF}
C {devices/lab_pin.sym} 1280 390 2 0 {name=l32_3 sig_type=std_logic lab=VDDD}
T {twice the nfet width} 1320 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=MIBN
L=0.15
W=1.05
nf=1
mult=1
ad=0.3045
as=0.3045
pd=2.68
ps=2.68
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l33_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1280 700 2 0 {name=l33_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 670 2 0 {name=l33_2 sig_type=std_logic lab=XBINV}
C {devices/lab_pin.sym} 1280 730 2 0 {name=l33_3 sig_type=std_logic lab=VSS}
T {as MIXN, for XB} 1320 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 840 0 0 {name=MIBP
L=0.15
W=2.1
nf=1
mult=1
ad=0.609
as=0.609
pd=4.78
ps=4.78
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l34_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1280 840 2 0 {name=l34_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1280 870 2 0 {name=l34_2 sig_type=std_logic lab=XBINV}
C {devices/lab_pin.sym} 1280 810 2 0 {name=l34_3 sig_type=std_logic lab=VDDD}
T {as MIXP} 1320 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 980 0 0 {name=MBBN
L=0.15
W=2.1
nf=1
mult=1
ad=0.609
as=0.609
pd=4.78
ps=4.78
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 980 0 0 {name=l35_0 sig_type=std_logic lab=XBINV}
C {devices/lab_pin.sym} 1280 980 2 0 {name=l35_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 950 2 0 {name=l35_2 sig_type=std_logic lab=XBBUF}
C {devices/lab_pin.sym} 1280 1010 2 0 {name=l35_3 sig_type=std_logic lab=VSS}
T {as MBXN, for XBBUF} 1320 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1120 0 0 {name=MBBP
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l36_0 sig_type=std_logic lab=XBINV}
C {devices/lab_pin.sym} 1280 1120 2 0 {name=l36_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1280 1150 2 0 {name=l36_2 sig_type=std_logic lab=XBBUF}
C {devices/lab_pin.sym} 1280 1090 2 0 {name=l36_3 sig_type=std_logic lab=VDDD}
T {as MBXP} 1320 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2300 0 0 {name=MKPE
L=2
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 2300 0 0 {name=l40_0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2300 2 0 {name=l40_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 2330 2 0 {name=l40_2 sig_type=std_logic lab=GPE}
C {devices/lab_pin.sym} 440 2270 2 0 {name=l40_3 sig_type=std_logic lab=VDDD}
T {keeper, 5.8 uA at tt with GPE at 0 V: GPE is otherwise left floating while MEPP is off} 480 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2300 0 0 {name=MKNE
L=2
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l41_0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 2300 2 0 {name=l41_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 2330 2 0 {name=l41_2 sig_type=std_logic lab=GNE}
C {devices/lab_pin.sym} 860 2270 2 0 {name=l41_3 sig_type=std_logic lab=VDDD}
T {as MKPE} 900 2290 0 0 0.2 0.2 {}
