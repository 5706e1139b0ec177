v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -360 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=A}
C {devices/opin.sym} -200 -240 0 0 {name=p4 lab=Y}
T {UNIT, THE TREE REPEATS IT IN PARALLEL} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN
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
C {devices/lab_pin.sym} -20 140 0 0 {name=l0_0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 140 2 0 {name=l0_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 2 0 {name=l0_2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 170 2 0 {name=l0_3 sig_type=std_logic lab=VSS}
T {drives one CK pin and its wire in about 25 ps at tt} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP
L=0.15
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1_0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 0 2 0 {name=l1_1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1_2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1_3 sig_type=std_logic lab=VDDD}
T {about 2.4x MN for equal rise and fall} 60 -10 0 0 0.2 0.2 {}
