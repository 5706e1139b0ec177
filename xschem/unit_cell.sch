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
T {four segments of 175 um2, 700 um2 a unit for 0.22 % sigma(I), L = 5 gives gm/I near 10} -240 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -300 0 0 {name=MS2 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 80 -330 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 80 -270 0 1 {name=l7 lab=cascode_source}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=MS3 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l11 lab=cascode_source}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 580 -300 0 0 {name=MS4 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l15 lab=cascode_source}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -100 0 0 {name=MC L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l17 lab=VBC}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l18 lab=cascode_source}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l19 lab=common}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l20 lab=VDDA}
T {lvt for gate room at ss_cold, W/L 16 keeps Vsg low} -90 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 100 0 0 {name=MP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 100 0 0 {name=l21 lab=GP}
C {devices/lab_pin.sym} -180 70 0 1 {name=l22 lab=common}
C {devices/lab_pin.sym} -180 130 0 1 {name=l23 lab=IOUTP}
C {devices/lab_pin.sym} -180 100 0 1 {name=l24 lab=VDDA}
T {pair at the shortest lvt L, W = 4 keeps the gate near 7 fF for the driver} -240 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 100 0 0 {name=MN L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 330 100 0 0 {name=l25 lab=GN}
C {devices/lab_pin.sym} 370 70 0 1 {name=l26 lab=common}
C {devices/lab_pin.sym} 370 130 0 1 {name=l27 lab=IOUTN}
C {devices/lab_pin.sym} 370 100 0 1 {name=l28 lab=VDDA}
