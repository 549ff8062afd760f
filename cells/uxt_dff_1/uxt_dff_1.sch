v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -120 0 0 {name=M1 L=0.15 W=0.98 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -120 0 0 {name=M3 L=0.15 W=0.98 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M4 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -120 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M6 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -120 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=M8 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -120 0 0 {name=M9 L=0.15 W=0.98 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M10 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -240 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -120 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=M13 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=M14 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -120 0 0 {name=M15 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M16 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -120 0 0 {name=M17 L=0.15 W=0.98 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M18 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -240 0 0 {name=M19 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -120 0 0 {name=M20 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=M21 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M22 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -120 0 0 {name=M23 L=0.15 W=0.98 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=M24 L=0.15 W=0.645 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=clock_inverted}
C {lab_pin.sym} 20 -150 0 0 {name=l2 lab=VPWR}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=VPB}
C {lab_pin.sym} -20 -120 0 0 {name=l4 lab=CLK}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=clock_inverted}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=VGND}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=VNB}
C {lab_pin.sym} -20 120 0 0 {name=l8 lab=CLK}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=clock_buffered}
C {lab_pin.sym} 220 -150 0 0 {name=l10 lab=VPWR}
C {lab_pin.sym} 220 -120 0 0 {name=l11 lab=VPB}
C {lab_pin.sym} 180 -120 0 0 {name=l12 lab=clock_inverted}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=clock_buffered}
C {lab_pin.sym} 220 150 0 0 {name=l14 lab=VGND}
C {lab_pin.sym} 220 120 0 0 {name=l15 lab=VNB}
C {lab_pin.sym} 180 120 0 0 {name=l16 lab=clock_inverted}
C {lab_pin.sym} 420 -90 0 0 {name=l17 lab=data_inverted}
C {lab_pin.sym} 420 -150 0 0 {name=l18 lab=VPWR}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=VPB}
C {lab_pin.sym} 380 -120 0 0 {name=l20 lab=D}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=data_inverted}
C {lab_pin.sym} 420 150 0 0 {name=l22 lab=VGND}
C {lab_pin.sym} 420 120 0 0 {name=l23 lab=VNB}
C {lab_pin.sym} 380 120 0 0 {name=l24 lab=D}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=master}
C {lab_pin.sym} 620 -150 0 0 {name=l26 lab=data_inverted}
C {lab_pin.sym} 620 -120 0 0 {name=l27 lab=VPB}
C {lab_pin.sym} 580 -120 0 0 {name=l28 lab=clock_buffered}
C {lab_pin.sym} 620 90 0 0 {name=l29 lab=master}
C {lab_pin.sym} 620 150 0 0 {name=l30 lab=data_inverted}
C {lab_pin.sym} 620 120 0 0 {name=l31 lab=VNB}
C {lab_pin.sym} 580 120 0 0 {name=l32 lab=clock_inverted}
C {lab_pin.sym} 820 -90 0 0 {name=l33 lab=master_inverted}
C {lab_pin.sym} 820 -150 0 0 {name=l34 lab=VPWR}
C {lab_pin.sym} 820 -120 0 0 {name=l35 lab=VPB}
C {lab_pin.sym} 780 -120 0 0 {name=l36 lab=master}
C {lab_pin.sym} 820 90 0 0 {name=l37 lab=master_inverted}
C {lab_pin.sym} 820 150 0 0 {name=l38 lab=VGND}
C {lab_pin.sym} 820 120 0 0 {name=l39 lab=VNB}
C {lab_pin.sym} 780 120 0 0 {name=l40 lab=master}
C {lab_pin.sym} 1020 -210 0 0 {name=l41 lab=master_keep_p}
C {lab_pin.sym} 1020 -270 0 0 {name=l42 lab=VPWR}
C {lab_pin.sym} 1020 -240 0 0 {name=l43 lab=VPB}
C {lab_pin.sym} 980 -240 0 0 {name=l44 lab=master_inverted}
C {lab_pin.sym} 1020 -90 0 0 {name=l45 lab=master}
C {lab_pin.sym} 1020 -150 0 0 {name=l46 lab=master_keep_p}
C {lab_pin.sym} 1020 -120 0 0 {name=l47 lab=VPB}
C {lab_pin.sym} 980 -120 0 0 {name=l48 lab=clock_inverted}
C {lab_pin.sym} 1020 90 0 0 {name=l49 lab=master}
C {lab_pin.sym} 1020 150 0 0 {name=l50 lab=master_keep_n}
C {lab_pin.sym} 1020 120 0 0 {name=l51 lab=VNB}
C {lab_pin.sym} 980 120 0 0 {name=l52 lab=clock_buffered}
C {lab_pin.sym} 1020 210 0 0 {name=l53 lab=master_keep_n}
C {lab_pin.sym} 1020 270 0 0 {name=l54 lab=VGND}
C {lab_pin.sym} 1020 240 0 0 {name=l55 lab=VNB}
C {lab_pin.sym} 980 240 0 0 {name=l56 lab=master_inverted}
C {lab_pin.sym} 1220 -90 0 0 {name=l57 lab=slave}
C {lab_pin.sym} 1220 -150 0 0 {name=l58 lab=master_inverted}
C {lab_pin.sym} 1220 -120 0 0 {name=l59 lab=VPB}
C {lab_pin.sym} 1180 -120 0 0 {name=l60 lab=clock_inverted}
C {lab_pin.sym} 1220 90 0 0 {name=l61 lab=slave}
C {lab_pin.sym} 1220 150 0 0 {name=l62 lab=master_inverted}
C {lab_pin.sym} 1220 120 0 0 {name=l63 lab=VNB}
C {lab_pin.sym} 1180 120 0 0 {name=l64 lab=clock_buffered}
C {lab_pin.sym} 1420 -90 0 0 {name=l65 lab=slave_inverted}
C {lab_pin.sym} 1420 -150 0 0 {name=l66 lab=VPWR}
C {lab_pin.sym} 1420 -120 0 0 {name=l67 lab=VPB}
C {lab_pin.sym} 1380 -120 0 0 {name=l68 lab=slave}
C {lab_pin.sym} 1420 90 0 0 {name=l69 lab=slave_inverted}
C {lab_pin.sym} 1420 150 0 0 {name=l70 lab=VGND}
C {lab_pin.sym} 1420 120 0 0 {name=l71 lab=VNB}
C {lab_pin.sym} 1380 120 0 0 {name=l72 lab=slave}
C {lab_pin.sym} 1620 -210 0 0 {name=l73 lab=slave_keep_p}
C {lab_pin.sym} 1620 -270 0 0 {name=l74 lab=VPWR}
C {lab_pin.sym} 1620 -240 0 0 {name=l75 lab=VPB}
C {lab_pin.sym} 1580 -240 0 0 {name=l76 lab=slave_inverted}
C {lab_pin.sym} 1620 -90 0 0 {name=l77 lab=slave}
C {lab_pin.sym} 1620 -150 0 0 {name=l78 lab=slave_keep_p}
C {lab_pin.sym} 1620 -120 0 0 {name=l79 lab=VPB}
C {lab_pin.sym} 1580 -120 0 0 {name=l80 lab=clock_buffered}
C {lab_pin.sym} 1620 90 0 0 {name=l81 lab=slave}
C {lab_pin.sym} 1620 150 0 0 {name=l82 lab=slave_keep_n}
C {lab_pin.sym} 1620 120 0 0 {name=l83 lab=VNB}
C {lab_pin.sym} 1580 120 0 0 {name=l84 lab=clock_inverted}
C {lab_pin.sym} 1620 210 0 0 {name=l85 lab=slave_keep_n}
C {lab_pin.sym} 1620 270 0 0 {name=l86 lab=VGND}
C {lab_pin.sym} 1620 240 0 0 {name=l87 lab=VNB}
C {lab_pin.sym} 1580 240 0 0 {name=l88 lab=slave_inverted}
C {lab_pin.sym} 1820 -90 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 1820 -150 0 0 {name=l90 lab=VPWR}
C {lab_pin.sym} 1820 -120 0 0 {name=l91 lab=VPB}
C {lab_pin.sym} 1780 -120 0 0 {name=l92 lab=slave_inverted}
C {lab_pin.sym} 1820 90 0 0 {name=l93 lab=Q}
C {lab_pin.sym} 1820 150 0 0 {name=l94 lab=VGND}
C {lab_pin.sym} 1820 120 0 0 {name=l95 lab=VNB}
C {lab_pin.sym} 1780 120 0 0 {name=l96 lab=slave_inverted}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=D}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=VGND}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VNB}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=VPB}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VPWR}
C {opin.sym} -300 20 0 0 {name=p7 lab=Q}
