v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=vxp}
C {ipin.sym} -400 220 0 0 {name=p4 lab=vxn}
C {opin.sym} -400 260 0 0 {name=p5 lab=voutp}
C {opin.sym} -400 300 0 0 {name=p6 lab=voutn}
C {ipin.sym} -400 340 0 0 {name=p7 lab=bp1}
C {ipin.sym} -400 380 0 0 {name=p8 lab=bp2}
C {ipin.sym} -400 420 0 0 {name=p9 lab=bp3}
C {ipin.sym} -400 460 0 0 {name=p10 lab=bp4}
C {ipin.sym} -400 500 0 0 {name=p11 lab=bp5}
C {ipin.sym} -400 540 0 0 {name=p12 lab=bp6}
C {ipin.sym} -400 580 0 0 {name=p13 lab=bfp}
C {ipin.sym} -400 620 0 0 {name=p14 lab=bxp}
C {ipin.sym} -400 660 0 0 {name=p15 lab=bn1}
C {ipin.sym} -400 700 0 0 {name=p16 lab=bn2}
C {ipin.sym} -400 740 0 0 {name=p17 lab=bn3}
C {ipin.sym} -400 780 0 0 {name=p18 lab=bn4}
C {ipin.sym} -400 820 0 0 {name=p19 lab=bn5}
C {ipin.sym} -400 860 0 0 {name=p20 lab=bn6}
C {ipin.sym} -400 900 0 0 {name=p21 lab=bfn}
C {ipin.sym} -400 940 0 0 {name=p22 lab=bxn}
C {ipin.sym} -400 980 0 0 {name=p23 lab=p1b}
C {ipin.sym} -400 1020 0 0 {name=p24 lab=p1b_n}
C {ipin.sym} -400 1060 0 0 {name=p25 lab=p1eb}
C {ipin.sym} -400 1100 0 0 {name=p26 lab=p1eb_n}
C {ipin.sym} -400 1140 0 0 {name=p27 lab=iamp}
C {ipin.sym} -400 1180 0 0 {name=p28 lab=vcmc}
C {ipin.sym} -400 1220 0 0 {name=p29 lab=vbpl}
C {ipin.sym} -400 1260 0 0 {name=p30 lab=vbnc1}
C {ipin.sym} -400 1300 0 0 {name=p31 lab=vbnc2}
C {ipin.sym} -400 1340 0 0 {name=p32 lab=vbpc1}
C {ipin.sym} -400 1380 0 0 {name=p33 lab=vbpc2}
C {ipin.sym} -400 1420 0 0 {name=p34 lab=vy_ref}
C {ipin.sym} -400 1460 0 0 {name=p35 lab=vbp_out}
C {ipin.sym} -400 1500 0 0 {name=p36 lab=vbn_out}
C {ipin.sym} -400 1540 0 0 {name=p37 lab=vbn_casc}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=mtail L=1 W=105 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 2 0 {name=l3 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {42 fingers against 2 in mbd, about 220 ua} 250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=minp L=0.5 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 640 230 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 200 2 0 {name=l7 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {gm/id 15 at 105 uA, l 0.5} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=mnc1p L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l9 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1060 230 0 0 {name=l10 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 1020 200 2 0 {name=l11 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wide for low vdsat} 1090 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=mnc2p L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 1480 230 0 0 {name=l14 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1440 200 2 0 {name=l15 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wide for low vdsat} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=mpc2p L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l17 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 1900 170 0 0 {name=l18 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 1860 200 2 0 {name=l19 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1900 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {lvt keeps cascode gates off vss} 1930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=mpc1p L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 230 0 0 {name=l21 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 2320 170 0 0 {name=l22 sig_type=std_logic lab=n4p}
C {lab_pin.sym} 2280 200 2 0 {name=l23 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 2320 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=mplp L=1 W=91.36 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l25 sig_type=std_logic lab=n4p}
C {lab_pin.sym} 220 430 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 460 2 0 {name=l27 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 220 460 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {16 units, 80 ua fixed} 250 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 460 0 0 {name=mpmp L=1 W=28.55 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l29 sig_type=std_logic lab=n4p}
C {lab_pin.sym} 640 430 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 460 2 0 {name=l31 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 640 460 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {5 units, 25 ua on the cmfb} 670 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=minn L=0.5 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l33 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 1060 490 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 460 2 0 {name=l35 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 1060 460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {gm/id 15 at 105 uA, l 0.5} 1090 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=mnc1n L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l37 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 1480 490 0 0 {name=l38 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 1440 460 2 0 {name=l39 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 1480 460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wide for low vdsat} 1510 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 460 0 0 {name=mnc2n L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 430 0 0 {name=l41 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 1900 490 0 0 {name=l42 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 1860 460 2 0 {name=l43 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1900 460 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wide for low vdsat} 1930 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 460 0 0 {name=mpc2n L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 490 0 0 {name=l45 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 2320 430 0 0 {name=l46 sig_type=std_logic lab=n3n}
C {lab_pin.sym} 2280 460 2 0 {name=l47 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 2320 460 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {lvt keeps cascode gates off vss} 2350 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 720 0 0 {name=mpc1n L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l49 sig_type=std_logic lab=n3n}
C {lab_pin.sym} 220 690 0 0 {name=l50 sig_type=std_logic lab=n4n}
C {lab_pin.sym} 180 720 2 0 {name=l51 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 220 720 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 720 0 0 {name=mpln L=1 W=91.36 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l53 sig_type=std_logic lab=n4n}
C {lab_pin.sym} 640 690 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 720 2 0 {name=l55 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 640 720 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {16 units, 80 ua fixed} 670 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=mpmn L=1 W=28.55 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l57 sig_type=std_logic lab=n4n}
C {lab_pin.sym} 1060 690 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 720 2 0 {name=l59 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1060 720 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {5 units, 25 ua on the cmfb} 1090 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 720 0 0 {name=mopp L=0.5 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l61 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1480 690 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 720 2 0 {name=l63 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1480 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {200 ua push, wide for vsd room at 1.3 v, so a3 holds over the output range} 1510 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 720 0 0 {name=monp L=0.35 W=22 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 690 0 0 {name=l65 sig_type=std_logic lab=onp}
C {lab_pin.sym} 1900 750 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 720 2 0 {name=l67 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1900 720 0 0 {name=l68 sig_type=std_logic lab=vss}
T {200 uA pull, gate on vx2} 1930 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 720 0 0 {name=clsp model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 690 0 0 {name=l69 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 2300 750 0 0 {name=l70 sig_type=std_logic lab=gpp}
T {level shift, 0.5 pf against cgs of mop} 2330 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 980 0 0 {name=rzp L=1.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 950 0 0 {name=l71 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 200 1010 0 0 {name=l72 sig_type=std_logic lab=zp}
C {lab_pin.sym} 180 980 2 0 {name=l73 sig_type=std_logic lab=vss}
T {nulling resistor near 1/gm of mop} 230 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 980 0 0 {name=ccp model=cap_mim_m3_1 W=18.52 L=27.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l74 sig_type=std_logic lab=zp}
C {lab_pin.sym} 620 1010 0 0 {name=l75 sig_type=std_logic lab=voutp}
T {miller cap 1.05 pf, larger than settling needs, to lower the noise} 650 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 980 0 0 {name=mopn L=0.5 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l76 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1060 950 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 980 2 0 {name=l78 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1060 980 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {200 ua push, wide for vsd room at 1.3 v, so a3 holds over the output range} 1090 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 980 0 0 {name=monn L=0.35 W=22 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 0 {name=l80 sig_type=std_logic lab=onn}
C {lab_pin.sym} 1480 1010 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 980 2 0 {name=l82 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1480 980 0 0 {name=l83 sig_type=std_logic lab=vss}
T {200 uA pull, gate on vx2} 1510 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 980 0 0 {name=clsn model=cap_mim_m3_1 W=15.62 L=15.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 950 0 0 {name=l84 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 1880 1010 0 0 {name=l85 sig_type=std_logic lab=gpn}
T {level shift, 0.5 pf against cgs of mop} 1910 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 980 0 0 {name=rzn L=1.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 950 0 0 {name=l86 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 2300 1010 0 0 {name=l87 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2280 980 2 0 {name=l88 sig_type=std_logic lab=vss}
T {nulling resistor near 1/gm of mop} 2330 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1240 0 0 {name=ccn model=cap_mim_m3_1 W=18.52 L=27.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1210 0 0 {name=l89 sig_type=std_logic lab=zn}
C {lab_pin.sym} 200 1270 0 0 {name=l90 sig_type=std_logic lab=voutn}
T {miller cap 1.05 pf, larger than settling needs, to lower the noise} 230 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1240 0 0 {name=c2p model=cap_mim_m3_1 W=2.72 L=11.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1210 0 0 {name=l91 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 620 1270 0 0 {name=l92 sig_type=std_logic lab=bfp}
T {length set on the extracted core, so the stage's vy slope is centred over the corners} 650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1240 0 0 {name=cdp1 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 0 {name=l93 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1040 1270 0 0 {name=l94 sig_type=std_logic lab=bp1}
T {gp/8 of the whole feedback capacitance of vx2} 1070 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1240 0 0 {name=cdp2 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 0 {name=l95 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1460 1270 0 0 {name=l96 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1240 0 0 {name=cdp3 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 0 {name=l97 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1880 1270 0 0 {name=l98 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1240 0 0 {name=cdp4 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1210 0 0 {name=l99 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 2300 1270 0 0 {name=l100 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=cdp5 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l101 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 200 1530 0 0 {name=l102 sig_type=std_logic lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1500 0 0 {name=cdp6 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l103 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 620 1530 0 0 {name=l104 sig_type=std_logic lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1500 0 0 {name=cxp model=cap_mim_m3_1 W=2.72 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1470 0 0 {name=l105 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1040 1530 0 0 {name=l106 sig_type=std_logic lab=bxp}
T {input-only, with c2 about two units} 1070 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1500 0 0 {name=c2n model=cap_mim_m3_1 W=2.72 L=11.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l107 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1460 1530 0 0 {name=l108 sig_type=std_logic lab=bfn}
T {length set on the extracted core, so the stage's vy slope is centred over the corners} 1490 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1500 0 0 {name=cdn1 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1470 0 0 {name=l109 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1880 1530 0 0 {name=l110 sig_type=std_logic lab=bn1}
T {gp/8 of the whole feedback capacitance of vx2} 1910 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1500 0 0 {name=cdn2 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1470 0 0 {name=l111 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 2300 1530 0 0 {name=l112 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1760 0 0 {name=cdn3 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1730 0 0 {name=l113 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 200 1790 0 0 {name=l114 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1760 0 0 {name=cdn4 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l115 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 620 1790 0 0 {name=l116 sig_type=std_logic lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1760 0 0 {name=cdn5 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l117 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1040 1790 0 0 {name=l118 sig_type=std_logic lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1760 0 0 {name=cdn6 model=cap_mim_m3_1 W=4.60 L=4.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 0 {name=l119 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1460 1790 0 0 {name=l120 sig_type=std_logic lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1760 0 0 {name=cxn model=cap_mim_m3_1 W=2.72 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1730 0 0 {name=l121 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1880 1790 0 0 {name=l122 sig_type=std_logic lab=bxn}
T {input-only, with c2 about two units} 1910 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1760 0 0 {name=sypn L=0.35 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1730 0 0 {name=l123 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 2320 1790 0 0 {name=l124 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 2280 1760 2 0 {name=l125 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 2320 1760 0 0 {name=l126 sig_type=std_logic lab=vss}
T {lvt near 1 v, wide against cc and cls for a tau near 3 ns at slow_cold} 2350 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=sypp L=0.35 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l127 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 220 1990 0 0 {name=l128 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 180 2020 2 0 {name=l129 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 220 2020 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2020 0 0 {name=sgpn L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1990 0 0 {name=l131 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 640 2050 0 0 {name=l132 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 600 2020 2 0 {name=l133 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 640 2020 0 0 {name=l134 sig_type=std_logic lab=vss}
T {opens on p1e with vy, before the bottom plates and vout move, so cls keeps no signal charge} 670 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2020 0 0 {name=sgpp L=0.35 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l135 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1060 1990 0 0 {name=l136 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1020 2020 2 0 {name=l137 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 1060 2020 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 2020 0 0 {name=sxpn L=0.35 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1990 0 0 {name=l139 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1480 2050 0 0 {name=l140 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1440 2020 2 0 {name=l141 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1480 2020 0 0 {name=l142 sig_type=std_logic lab=vss}
T {opens with the sampling edge} 1510 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2020 0 0 {name=sxpp L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 0 {name=l143 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1900 1990 0 0 {name=l144 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1860 2020 2 0 {name=l145 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 1900 2020 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 2020 0 0 {name=synn L=0.35 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1990 0 0 {name=l147 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 2320 2050 0 0 {name=l148 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 2280 2020 2 0 {name=l149 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 2320 2020 0 0 {name=l150 sig_type=std_logic lab=vss}
T {lvt near 1 v, wide against cc and cls for a tau near 3 ns at slow_cold} 2350 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2280 0 0 {name=synp L=0.35 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l151 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 220 2250 0 0 {name=l152 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 180 2280 2 0 {name=l153 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 220 2280 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2280 0 0 {name=sgnn L=0.35 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2250 0 0 {name=l155 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 640 2310 0 0 {name=l156 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 600 2280 2 0 {name=l157 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 640 2280 0 0 {name=l158 sig_type=std_logic lab=vss}
T {opens on p1e with vy, before the bottom plates and vout move, so cls keeps no signal charge} 670 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2280 0 0 {name=sgnp L=0.35 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 0 {name=l159 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1060 2250 0 0 {name=l160 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1020 2280 2 0 {name=l161 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 1060 2280 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 2280 0 0 {name=sxnn L=0.35 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2250 0 0 {name=l163 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1480 2310 0 0 {name=l164 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1440 2280 2 0 {name=l165 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1480 2280 0 0 {name=l166 sig_type=std_logic lab=vss}
T {opens with the sampling edge} 1510 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2280 0 0 {name=sxnp L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2310 0 0 {name=l167 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1900 2250 0 0 {name=l168 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1860 2280 2 0 {name=l169 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 1900 2280 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2540 0 0 {name=mocp L=0.35 W=88 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2510 0 0 {name=l171 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1480 2570 0 0 {name=l172 sig_type=std_logic lab=onp}
C {lab_pin.sym} 1440 2540 2 0 {name=l173 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1480 2540 0 0 {name=l174 sig_type=std_logic lab=vss}
T {takes the cgd of mon off vout, four times its fingers, so it stays saturated at 0.5 v} 1510 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2540 0 0 {name=mocn L=0.35 W=88 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2510 0 0 {name=l175 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1900 2570 0 0 {name=l176 sig_type=std_logic lab=onn}
C {lab_pin.sym} 1860 2540 2 0 {name=l177 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1900 2540 0 0 {name=l178 sig_type=std_logic lab=vss}
T {takes the cgd of mon off vout, four times its fingers, so it stays saturated at 0.5 v} 1930 2580 0 0 0.2 0.2 {}
