v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -220 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=VBC}
T {REPLICA OF A UNIT} -340 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=MRS1 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -450 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} -280 -480 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -280 -420 0 1 {name=l3 lab=replica_source}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l4 lab=VDDA}
T {same segments as the unit, so VBP is the unit Vgs} -340 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -450 0 0 {name=MRS2 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -450 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} -20 -480 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} -20 -420 0 1 {name=l7 lab=replica_source}
C {devices/lab_pin.sym} -20 -450 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 220 -450 0 0 {name=MRS3 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 240 -480 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 240 -420 0 1 {name=l11 lab=replica_source}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 -450 0 0 {name=MRS4 L=12 W=35 nf=1 mult=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l15 lab=replica_source}
C {devices/lab_pin.sym} 500 -450 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -250 0 0 {name=MRC L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l17 lab=VBC}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l18 lab=replica_source}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l19 lab=VBP}
C {devices/lab_pin.sym} -280 -250 0 1 {name=l20 lab=VDDA}
T {same as the unit cascode} -190 -270 0 0 0.25 0.25 {}
T {CASCODE BIAS} 960 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -450 0 0 {name=MBD L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l21 lab=VBC}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l23 lab=VBC}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l24 lab=VDDA}
T {W/L 0.5 sets VBC so that the sources keep 0.2 V of margin at every corner} 1110 -470 0 0 0.25 0.25 {}
T {REFERENCE AND SINKS} -300 0 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MD L=8 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 150 0 0 {name=l25 lab=IREF}
C {devices/lab_pin.sym} -280 120 0 1 {name=l26 lab=IREF}
C {devices/lab_pin.sym} -280 180 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -280 150 0 1 {name=l28 lab=VSS}
T {IREF pin near 0.7 V, L = 4 for mirror accuracy} -190 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNR L=8 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 0 {name=l29 lab=IREF}
C {devices/lab_pin.sym} 320 120 0 1 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 320 180 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l32 lab=VSS}
T {1:1 with MD, Vdsat near 0.12 V at ss_cold under VBP 0.39 V} 410 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MNB L=8 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l33 lab=IREF}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l34 lab=VBC}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l36 lab=VSS}
T {quarter of MD, 7.8 uA is enough for a gate line} 1110 130 0 0 0.25 0.25 {}
T {DECOUPLING} -300 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 450 0 0 {name=CP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 420 0 1 {name=l37 lab=VBP}
C {devices/lab_pin.sym} -300 480 0 1 {name=l38 lab=VDDA}
T {1.8 pF each, bottom plate on VDDA. The array gates (230 pF) set the VBP noise.} 100 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 450 0 0 {name=CP2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 420 0 1 {name=l39 lab=VBP}
C {devices/lab_pin.sym} -100 480 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 650 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 620 0 1 {name=l41 lab=VBC}
C {devices/lab_pin.sym} -300 680 0 1 {name=l42 lab=VDDA}
T {7.3 pF in all for VBC noise near 4 nV/rtHz at 10 MHz} 500 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 650 0 0 {name=CB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 620 0 1 {name=l43 lab=VBC}
C {devices/lab_pin.sym} -100 680 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 650 0 0 {name=CB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 620 0 1 {name=l45 lab=VBC}
C {devices/lab_pin.sym} 100 680 0 1 {name=l46 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 650 0 0 {name=CB4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 620 0 1 {name=l47 lab=VBC}
C {devices/lab_pin.sym} 300 680 0 1 {name=l48 lab=VDDA}
