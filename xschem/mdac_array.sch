v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -720 0 0 {name=p1 lab=vxp}
C {iopin.sym} -600 -690 0 0 {name=p2 lab=bp1}
C {iopin.sym} -600 -660 0 0 {name=p3 lab=bp2}
C {iopin.sym} -600 -630 0 0 {name=p4 lab=bp3}
C {iopin.sym} -600 -600 0 0 {name=p5 lab=bp4}
C {iopin.sym} -600 -570 0 0 {name=p6 lab=bp5}
C {iopin.sym} -600 -540 0 0 {name=p7 lab=bp6}
C {iopin.sym} -600 -510 0 0 {name=p8 lab=bfp}
C {iopin.sym} -600 -480 0 0 {name=p9 lab=bxp}
C {iopin.sym} -600 -450 0 0 {name=p10 lab=vtbp}
C {iopin.sym} -600 -420 0 0 {name=p11 lab=tbp0}
C {iopin.sym} -600 -390 0 0 {name=p12 lab=tbp1}
C {iopin.sym} -600 -360 0 0 {name=p13 lab=tbp2}
C {iopin.sym} -600 -330 0 0 {name=p14 lab=tbp3}
C {iopin.sym} -600 -300 0 0 {name=p15 lab=tbp4}
C {iopin.sym} -600 -270 0 0 {name=p16 lab=vxn}
C {iopin.sym} -600 -240 0 0 {name=p17 lab=bn1}
C {iopin.sym} -600 -210 0 0 {name=p18 lab=bn2}
C {iopin.sym} -600 -180 0 0 {name=p19 lab=bn3}
C {iopin.sym} -600 -150 0 0 {name=p20 lab=bn4}
C {iopin.sym} -600 -120 0 0 {name=p21 lab=bn5}
C {iopin.sym} -600 -90 0 0 {name=p22 lab=bn6}
C {iopin.sym} -600 -60 0 0 {name=p23 lab=bfn}
C {iopin.sym} -600 -30 0 0 {name=p24 lab=bxn}
C {iopin.sym} -600 0 0 0 {name=p25 lab=vtbn}
C {iopin.sym} -600 30 0 0 {name=p26 lab=tbn0}
C {iopin.sym} -600 60 0 0 {name=p27 lab=tbn1}
C {iopin.sym} -600 90 0 0 {name=p28 lab=tbn2}
C {iopin.sym} -600 120 0 0 {name=p29 lab=tbn3}
C {iopin.sym} -600 150 0 0 {name=p30 lab=tbn4}
T {side p} -200 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=Cup1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=bp1}
T {cu 125.0 fF typical (2.0 fF/um2, 0.19 fF/um).
8 cu sampled = 1.0 pF} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=Cup2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -630 0 0 {name=l3 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 200 -570 0 0 {name=l4 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=Cup3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l5 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 400 -570 0 0 {name=l6 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=Cup4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l7 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 600 -570 0 0 {name=l8 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=Cup5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l9 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 800 -570 0 0 {name=l10 sig_type=std_logic lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=Cup6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l11 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 1000 -570 0 0 {name=l12 sig_type=std_logic lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -600 0 0 {name=Cfp1 model=cap_mim_m3_1 W=7.755 L=7.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l13 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 1200 -570 0 0 {name=l14 sig_type=std_logic lab=bfp}
T {flip part of cf: 2 x 123.95 fF, 247.9 fF.
with the 1.99 fF slice it stays 2 cu} 1260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -600 0 0 {name=Cfp2 model=cap_mim_m3_1 W=7.755 L=7.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -630 0 0 {name=l15 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 1400 -570 0 0 {name=l16 sig_type=std_logic lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -600 0 0 {name=Cbp model=cap_mim_m3_1 W=1.685 L=1.685 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 0 {name=l17 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 1700 -570 0 0 {name=l18 sig_type=std_logic lab=vtbp}
T {bridge 6.73 fF. vtb holds 47 units of 2.64 fF
and 12 fF of wire and reset junction in sw_trim,
143 fF in all, so one unit is 0.1246 fF at vx
and one trim lsb is 0.05% of gain} 1760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -600 0 0 {name=Csp model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {lab_pin.sym} 2100 -630 0 0 {name=l19 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 2100 -570 0 0 {name=l20 sig_type=std_logic lab=bxp}
T {slice: 16 trim units behind the bridge, 1.99 fF
at vx. the smallest mim (1 x 1 um, 2.64 fF) is
too big to hang on vx, and behind the bridge
the slice is 16 lsb by ratio at every corner,
so code 16 cancels it} 2160 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -200 0 0 {name=Ctp0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l21 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 2300 -170 0 0 {name=l22 sig_type=std_logic lab=tbp0}
T {binary trim, 1 x 1 um units. one mismatch draw
a bit is enough, because the code is measured.
gain by capacitance 4.033, 4.001 and 3.971
at codes 0, 16 and 31} 2360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -200 0 0 {name=Ctp1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {lab_pin.sym} 2500 -230 0 0 {name=l23 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 2500 -170 0 0 {name=l24 sig_type=std_logic lab=tbp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -200 0 0 {name=Ctp2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 0 {name=l25 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 2700 -170 0 0 {name=l26 sig_type=std_logic lab=tbp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -200 0 0 {name=Ctp3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l27 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 2900 -170 0 0 {name=l28 sig_type=std_logic lab=tbp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -200 0 0 {name=Ctp4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {lab_pin.sym} 3100 -230 0 0 {name=l29 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 3100 -170 0 0 {name=l30 sig_type=std_logic lab=tbp4}
T {side n} -200 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cun1 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l31 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 0 330 0 0 {name=l32 sig_type=std_logic lab=bn1}
T {cu 125.0 fF typical (2.0 fF/um2, 0.19 fF/um).
8 cu sampled = 1.0 pF} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=Cun2 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l33 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 200 330 0 0 {name=l34 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=Cun3 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l35 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 400 330 0 0 {name=l36 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cun4 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l37 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 600 330 0 0 {name=l38 sig_type=std_logic lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=Cun5 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l39 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 800 330 0 0 {name=l40 sig_type=std_logic lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=Cun6 model=cap_mim_m3_1 W=7.755 L=7.755 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l41 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 1000 330 0 0 {name=l42 sig_type=std_logic lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=Cfn1 model=cap_mim_m3_1 W=7.755 L=7.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l43 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 1200 330 0 0 {name=l44 sig_type=std_logic lab=bfn}
T {flip part of cf: 2 x 123.95 fF, 247.9 fF.
with the 1.99 fF slice it stays 2 cu} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=Cfn2 model=cap_mim_m3_1 W=7.755 L=7.69 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l45 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 1400 330 0 0 {name=l46 sig_type=std_logic lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=Cbn model=cap_mim_m3_1 W=1.685 L=1.685 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l47 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 1700 330 0 0 {name=l48 sig_type=std_logic lab=vtbn}
T {bridge 6.73 fF. vtb holds 47 units of 2.64 fF
and 12 fF of wire and reset junction in sw_trim,
143 fF in all, so one unit is 0.1246 fF at vx
and one trim lsb is 0.05% of gain} 1760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=Csn model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l49 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 2100 330 0 0 {name=l50 sig_type=std_logic lab=bxn}
T {slice: 16 trim units behind the bridge, 1.99 fF
at vx. the smallest mim (1 x 1 um, 2.64 fF) is
too big to hang on vx, and behind the bridge
the slice is 16 lsb by ratio at every corner,
so code 16 cancels it} 2160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 700 0 0 {name=Ctn0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 670 0 0 {name=l51 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 2300 730 0 0 {name=l52 sig_type=std_logic lab=tbn0}
T {binary trim, 1 x 1 um units. one mismatch draw
a bit is enough, because the code is measured.
gain by capacitance 4.033, 4.001 and 3.971
at codes 0, 16 and 31} 2360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 700 0 0 {name=Ctn1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {lab_pin.sym} 2500 670 0 0 {name=l53 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 2500 730 0 0 {name=l54 sig_type=std_logic lab=tbn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 700 0 0 {name=Ctn2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {lab_pin.sym} 2700 670 0 0 {name=l55 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 2700 730 0 0 {name=l56 sig_type=std_logic lab=tbn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 700 0 0 {name=Ctn3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {lab_pin.sym} 2900 670 0 0 {name=l57 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 2900 730 0 0 {name=l58 sig_type=std_logic lab=tbn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 700 0 0 {name=Ctn4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {lab_pin.sym} 3100 670 0 0 {name=l59 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 3100 730 0 0 {name=l60 sig_type=std_logic lab=tbn4}
