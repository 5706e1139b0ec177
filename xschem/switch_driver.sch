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
T {Each output rises only after the other has fallen near 0 V (detector MS*) and the
follower MF* makes the first part of the rise, so the switch pair crosses low.} -40 1960 0 0 0.3 0.3 {}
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
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 420 0 0 {name=l2_0 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 420 2 0 {name=l2_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 390 2 0 {name=l2_2 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 20 450 2 0 {name=l2_3 sig_type=std_logic lab=VSS}
T {stack of 1.0 overrides the 0.42 keeper at ss} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MWD
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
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
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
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
C {devices/lab_pin.sym} -20 1120 0 0 {name=l6_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 1120 2 0 {name=l6_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 1150 2 0 {name=l6_2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 1090 2 0 {name=l6_3 sig_type=std_logic lab=VDDD}
T {min size keeper, lifts X} 60 1110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -20 1400 0 0 {name=l8_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l8_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l8_2 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l8_3 sig_type=std_logic lab=VDDD}
T {min size keeper, lifts XB} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MAPN1
L=0.65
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
C {devices/lab_pin.sym} 400 0 0 0 {name=l9_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 440 0 2 0 {name=l9_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -30 2 0 {name=l9_2 sig_type=std_logic lab=APM}
C {devices/lab_pin.sym} 440 30 2 0 {name=l9_3 sig_type=std_logic lab=VSS}
T {L=0.65, slow AP fall softens the GP rise} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 140 0 0 {name=MAPN2
L=0.65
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
C {devices/lab_pin.sym} 400 140 0 0 {name=l10_0 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 440 140 2 0 {name=l10_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 110 2 0 {name=l10_2 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 170 2 0 {name=l10_3 sig_type=std_logic lab=APM}
T {as MAPN1} 480 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 280 0 0 {name=MAPP1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 280 0 0 {name=l11_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 440 280 2 0 {name=l11_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 310 2 0 {name=l11_2 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 250 2 0 {name=l11_3 sig_type=std_logic lab=VDDD}
T {fast AP rise starts the GP fall} 480 270 0 0 0.2 0.2 {}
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
L=0.25
W=0.6
nf=1
mult=1
ad=0.174
as=0.174
pd=1.78
ps=1.78
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 700 0 0 {name=l13_0 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 700 2 0 {name=l13_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 670 2 0 {name=l13_2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 730 2 0 {name=l13_3 sig_type=std_logic lab=VSS}
T {W=0.6 lands GP early at ff, L=0.25 limits the Cgd kick} 480 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 840 0 0 {name=MOPP
L=0.3
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 840 0 0 {name=l14_0 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 440 840 2 0 {name=l14_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 870 2 0 {name=l14_2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 810 2 0 {name=l14_3 sig_type=std_logic lab=VDDD}
T {L=0.3 eases the end of the GP rise} 480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1120 0 0 {name=MEPP
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l15_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 440 1120 2 0 {name=l15_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 1150 2 0 {name=l15_2 sig_type=std_logic lab=GPE}
C {devices/lab_pin.sym} 440 1090 2 0 {name=l15_3 sig_type=std_logic lab=VDDD}
T {0.84 keeps GPE up while the follower lifts GP} 480 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1260 0 0 {name=MFPN
L=0.3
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
C {devices/lab_pin.sym} 400 1260 0 0 {name=l16_0 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 440 1260 2 0 {name=l16_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1230 2 0 {name=l16_2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 1290 2 0 {name=l16_3 sig_type=std_logic lab=GPE}
T {follower lifts GP at the crossing, L=0.3 eases the start} 480 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1540 0 0 {name=MSPN
L=0.15
W=2.4
nf=1
mult=1
ad=0.696
as=0.696
pd=5.38
ps=5.38
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l17_0 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 1540 2 0 {name=l17_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1510 2 0 {name=l17_2 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 440 1570 2 0 {name=l17_3 sig_type=std_logic lab=VSS}
T {2.4 vs MSPP 0.84, low threshold: GPLOW rises near 0 V} 480 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1680 0 0 {name=MSPP
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l18_0 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 1680 2 0 {name=l18_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 440 1710 2 0 {name=l18_2 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 440 1650 2 0 {name=l18_3 sig_type=std_logic lab=VDDD}
T {0.84 for a short detector delay at ss_cold} 480 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MANN1
L=0.65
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
C {devices/lab_pin.sym} 820 0 0 0 {name=l19_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 860 0 2 0 {name=l19_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -30 2 0 {name=l19_2 sig_type=std_logic lab=ANM}
C {devices/lab_pin.sym} 860 30 2 0 {name=l19_3 sig_type=std_logic lab=VSS}
T {L=0.65, slow AN fall softens the GN rise} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 140 0 0 {name=MANN2
L=0.65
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
C {devices/lab_pin.sym} 820 140 0 0 {name=l20_0 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 860 140 2 0 {name=l20_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 110 2 0 {name=l20_2 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 170 2 0 {name=l20_3 sig_type=std_logic lab=ANM}
T {as MANN1} 900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 280 0 0 {name=MANP1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 280 0 0 {name=l21_0 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 860 280 2 0 {name=l21_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 310 2 0 {name=l21_2 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 250 2 0 {name=l21_3 sig_type=std_logic lab=VDDD}
T {fast AN rise starts the GN fall} 900 270 0 0 0.2 0.2 {}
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
L=0.25
W=0.6
nf=1
mult=1
ad=0.174
as=0.174
pd=1.78
ps=1.78
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 700 0 0 {name=l23_0 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 700 2 0 {name=l23_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 670 2 0 {name=l23_2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 730 2 0 {name=l23_3 sig_type=std_logic lab=VSS}
T {W=0.6 lands GN early at ff, L=0.25 limits the Cgd kick} 900 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 840 0 0 {name=MONP
L=0.3
W=0.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 840 0 0 {name=l24_0 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 860 840 2 0 {name=l24_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 870 2 0 {name=l24_2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 810 2 0 {name=l24_3 sig_type=std_logic lab=VDDD}
T {L=0.3 eases the end of the GN rise} 900 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1120 0 0 {name=MENP
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l25_0 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 860 1120 2 0 {name=l25_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 1150 2 0 {name=l25_2 sig_type=std_logic lab=GNE}
C {devices/lab_pin.sym} 860 1090 2 0 {name=l25_3 sig_type=std_logic lab=VDDD}
T {0.84 keeps GNE up while the follower lifts GN} 900 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1260 0 0 {name=MFNN
L=0.3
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
C {devices/lab_pin.sym} 820 1260 0 0 {name=l26_0 sig_type=std_logic lab=GPLOW}
C {devices/lab_pin.sym} 860 1260 2 0 {name=l26_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1230 2 0 {name=l26_2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 1290 2 0 {name=l26_3 sig_type=std_logic lab=GNE}
T {follower lifts GN at the crossing, L=0.3 eases the start} 900 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MSNN
L=0.15
W=2.4
nf=1
mult=1
ad=0.696
as=0.696
pd=5.38
ps=5.38
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l27_0 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 1540 2 0 {name=l27_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1510 2 0 {name=l27_2 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 860 1570 2 0 {name=l27_3 sig_type=std_logic lab=VSS}
T {2.4 vs MSNP 0.84, low threshold: GNLOW rises near 0 V} 900 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1680 0 0 {name=MSNP
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l28_0 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 1680 2 0 {name=l28_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 860 1710 2 0 {name=l28_2 sig_type=std_logic lab=GNLOW}
C {devices/lab_pin.sym} 860 1650 2 0 {name=l28_3 sig_type=std_logic lab=VDDD}
T {0.84 for a short detector delay at ss_cold} 900 1670 0 0 0.2 0.2 {}
