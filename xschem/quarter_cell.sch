v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=VDDA}
C {devices/ipin.sym} -500 -260 0 0 {name=p2 lab=VBP}
C {devices/ipin.sym} -500 -220 0 0 {name=p3 lab=VBC}
C {devices/ipin.sym} -500 -180 0 0 {name=p4 lab=GP}
C {devices/ipin.sym} -500 -140 0 0 {name=p5 lab=GN}
C {devices/iopin.sym} -500 -100 0 0 {name=p6 lab=IOUTP}
C {devices/iopin.sym} -500 -60 0 0 {name=p7 lab=IOUTN}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MS1 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=cascode_source}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDDA}
T {one unit segment, same density as the unit} -240 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=MC L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l5 lab=VBC}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l6 lab=cascode_source}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l7 lab=common}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l8 lab=VDDA}
T {a quarter of the unit cascode width, same current density} -90 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 100 0 0 {name=MP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 100 0 0 {name=l9 lab=GP}
C {devices/lab_pin.sym} -180 70 0 1 {name=l10 lab=common}
C {devices/lab_pin.sym} -180 130 0 1 {name=l11 lab=IOUTP}
C {devices/lab_pin.sym} -180 100 0 1 {name=l12 lab=VDDA}
T {pair at a quarter of the unit switch width, same current density} -240 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 100 0 0 {name=MN L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 330 100 0 0 {name=l13 lab=GN}
C {devices/lab_pin.sym} 370 70 0 1 {name=l14 lab=common}
C {devices/lab_pin.sym} 370 130 0 1 {name=l15 lab=IOUTN}
C {devices/lab_pin.sym} 370 100 0 1 {name=l16 lab=VDDA}
