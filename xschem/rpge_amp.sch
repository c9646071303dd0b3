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
C {opin.sym} -400 1140 0 0 {name=p27 lab=vcmi}
C {ipin.sym} -400 1180 0 0 {name=p28 lab=iamp}
C {ipin.sym} -400 1220 0 0 {name=p29 lab=vcmc}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 720 0 0 {name=mopp L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l61 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1480 690 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 720 2 0 {name=l63 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1480 720 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {200 ua push, l 0.5 halves gds for a2 and a3} 1510 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 720 0 0 {name=monp L=0.35 W=22 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 690 0 0 {name=l65 sig_type=std_logic lab=voutp}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 980 0 0 {name=ccp model=cap_mim_m3_1 W=18.52 L=18.52 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l74 sig_type=std_logic lab=zp}
C {lab_pin.sym} 620 1010 0 0 {name=l75 sig_type=std_logic lab=voutp}
T {miller cap 0.7 pf, loop crossover near 50 mhz} 650 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 980 0 0 {name=mopn L=0.5 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l76 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1060 950 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 980 2 0 {name=l78 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1060 980 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {200 ua push, l 0.5 halves gds for a2 and a3} 1090 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 980 0 0 {name=monn L=0.35 W=22 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 0 {name=l80 sig_type=std_logic lab=voutn}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1240 0 0 {name=ccn model=cap_mim_m3_1 W=18.52 L=18.52 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1210 0 0 {name=l89 sig_type=std_logic lab=zn}
C {lab_pin.sym} 200 1270 0 0 {name=l90 sig_type=std_logic lab=voutn}
T {miller cap 0.7 pf, loop crossover near 50 mhz} 230 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1240 0 0 {name=c2p model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1210 0 0 {name=l91 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 620 1270 0 0 {name=l92 sig_type=std_logic lab=bfp}
T {c2 plus cgd of mon makes 50 ff} 650 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1240 0 0 {name=cdp1 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1210 0 0 {name=l93 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1040 1270 0 0 {name=l94 sig_type=std_logic lab=bp1}
T {0.625 c2} 1070 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1240 0 0 {name=cdp2 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 0 {name=l95 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1460 1270 0 0 {name=l96 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1240 0 0 {name=cdp3 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 0 {name=l97 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1880 1270 0 0 {name=l98 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1240 0 0 {name=cdp4 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1210 0 0 {name=l99 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 2300 1270 0 0 {name=l100 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=cdp5 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l101 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 200 1530 0 0 {name=l102 sig_type=std_logic lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1500 0 0 {name=cdp6 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l103 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 620 1530 0 0 {name=l104 sig_type=std_logic lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1500 0 0 {name=cxp model=cap_mim_m3_1 W=2.32 L=2.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1470 0 0 {name=l105 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1040 1530 0 0 {name=l106 sig_type=std_logic lab=bxp}
T {input-only unit, 0.25 c2} 1070 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1500 0 0 {name=c2n model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 0 {name=l107 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1460 1530 0 0 {name=l108 sig_type=std_logic lab=bfn}
T {c2 plus cgd of mon makes 50 ff} 1490 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1500 0 0 {name=cdn1 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1470 0 0 {name=l109 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1880 1530 0 0 {name=l110 sig_type=std_logic lab=bn1}
T {0.625 c2} 1910 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1500 0 0 {name=cdn2 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1470 0 0 {name=l111 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 2300 1530 0 0 {name=l112 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1760 0 0 {name=cdn3 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1730 0 0 {name=l113 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 200 1790 0 0 {name=l114 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1760 0 0 {name=cdn4 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l115 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 620 1790 0 0 {name=l116 sig_type=std_logic lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1760 0 0 {name=cdn5 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l117 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1040 1790 0 0 {name=l118 sig_type=std_logic lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1760 0 0 {name=cdn6 model=cap_mim_m3_1 W=3.77 L=3.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1730 0 0 {name=l119 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1460 1790 0 0 {name=l120 sig_type=std_logic lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1760 0 0 {name=cxn model=cap_mim_m3_1 W=2.32 L=2.32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 1730 0 0 {name=l121 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1880 1790 0 0 {name=l122 sig_type=std_logic lab=bxn}
T {input-only unit, 0.25 c2} 1910 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1760 0 0 {name=sypn L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1730 0 0 {name=l123 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 2320 1790 0 0 {name=l124 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 2280 1760 2 0 {name=l125 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2320 1760 0 0 {name=l126 sig_type=std_logic lab=vss}
T {lvt near 1 v} 2350 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=sypp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l127 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 220 1990 0 0 {name=l128 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 180 2020 2 0 {name=l129 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 220 2020 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2020 0 0 {name=sgpn L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1990 0 0 {name=l131 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 640 2050 0 0 {name=l132 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 600 2020 2 0 {name=l133 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 640 2020 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2020 0 0 {name=sgpp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l135 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1060 1990 0 0 {name=l136 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1020 2020 2 0 {name=l137 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 1060 2020 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 2020 0 0 {name=sxpn L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1990 0 0 {name=l139 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1480 2050 0 0 {name=l140 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1440 2020 2 0 {name=l141 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1480 2020 0 0 {name=l142 sig_type=std_logic lab=vss}
T {opens with the sampling edge} 1510 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2020 0 0 {name=sxpp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 0 {name=l143 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 1900 1990 0 0 {name=l144 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1860 2020 2 0 {name=l145 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 1900 2020 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 2020 0 0 {name=synn L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1990 0 0 {name=l147 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 2320 2050 0 0 {name=l148 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 2280 2020 2 0 {name=l149 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2320 2020 0 0 {name=l150 sig_type=std_logic lab=vss}
T {lvt near 1 v} 2350 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2280 0 0 {name=synp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l151 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 220 2250 0 0 {name=l152 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 180 2280 2 0 {name=l153 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 220 2280 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 2280 0 0 {name=sgnn L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2250 0 0 {name=l155 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 640 2310 0 0 {name=l156 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 600 2280 2 0 {name=l157 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 640 2280 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2280 0 0 {name=sgnp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 0 {name=l159 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1060 2250 0 0 {name=l160 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1020 2280 2 0 {name=l161 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 1060 2280 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 2280 0 0 {name=sxnn L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2250 0 0 {name=l163 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1480 2310 0 0 {name=l164 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1440 2280 2 0 {name=l165 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1480 2280 0 0 {name=l166 sig_type=std_logic lab=vss}
T {opens with the sampling edge} 1510 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2280 0 0 {name=sxnp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2310 0 0 {name=l167 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1900 2250 0 0 {name=l168 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1860 2280 2 0 {name=l169 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 1900 2280 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2280 0 0 {name=mbd L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2250 0 0 {name=l171 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 2320 2310 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2280 2 0 {name=l173 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 2320 2280 0 0 {name=l174 sig_type=std_logic lab=vss}
T {iamp diode, 10 ua} 2350 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2540 0 0 {name=mbl L=1 W=7.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2510 0 0 {name=l175 sig_type=std_logic lab=bl}
C {lab_pin.sym} 220 2570 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 2540 2 0 {name=l177 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 220 2540 0 0 {name=l178 sig_type=std_logic lab=vss}
T {1/14 of mtail, same finger, so the loads track the tail} 250 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2540 0 0 {name=mblc L=0.5 W=5.14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2510 0 0 {name=l179 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 640 2570 0 0 {name=l180 sig_type=std_logic lab=bl}
C {lab_pin.sym} 600 2540 2 0 {name=l181 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 640 2540 0 0 {name=l182 sig_type=std_logic lab=vss}
T {input density, holds mbl at the tail level} 670 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2540 0 0 {name=mpld L=1 W=17.13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l183 sig_type=std_logic lab=rl4}
C {lab_pin.sym} 1060 2510 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2540 2 0 {name=l185 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1060 2540 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {three load units, 1/21 of a side each} 1090 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2540 0 0 {name=mxld L=0.5 W=8.57 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2570 0 0 {name=l187 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1480 2510 0 0 {name=l188 sig_type=std_logic lab=rl4}
C {lab_pin.sym} 1440 2540 2 0 {name=l189 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 1480 2540 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {gate on the cascode drain, so mpld sees the vsd of mpl} 1510 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 2540 0 0 {name=mcmd L=1 W=34.26 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 2570 0 0 {name=l191 sig_type=std_logic lab=cm4}
C {lab_pin.sym} 1900 2510 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 2540 2 0 {name=l193 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1900 2540 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {six load units for the 30 ua of mcs} 1930 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 2540 0 0 {name=mcmx L=0.5 W=17.14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 2570 0 0 {name=l195 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 2320 2510 0 0 {name=l196 sig_type=std_logic lab=cm4}
C {lab_pin.sym} 2280 2540 2 0 {name=l197 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 2320 2540 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {same cascode trick as mpld} 2350 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2800 0 0 {name=msc1 L=1 W=5.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l199 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 220 2770 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2800 2 0 {name=l201 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 220 2800 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 2800 0 0 {name=mxc1 L=0.5 W=2.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2770 0 0 {name=l203 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 640 2830 0 0 {name=l204 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 600 2800 2 0 {name=l205 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 640 2800 0 0 {name=l206 sig_type=std_logic lab=vss}
T {cascode density} 670 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2800 0 0 {name=myc1 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 0 {name=l207 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1060 2830 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2800 2 0 {name=l209 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1060 2800 0 0 {name=l210 sig_type=std_logic lab=vss}
T {diode near threshold, sets n1 near 0.54 v} 1090 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2800 0 0 {name=msc2 L=1 W=5.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2830 0 0 {name=l211 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1480 2770 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2800 2 0 {name=l213 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1480 2800 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2800 0 0 {name=mxc2 L=0.5 W=2.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2770 0 0 {name=l215 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1900 2830 0 0 {name=l216 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 1860 2800 2 0 {name=l217 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1900 2800 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2800 0 0 {name=myc2 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2770 0 0 {name=l219 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 2320 2830 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2800 2 0 {name=l221 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 2320 2800 0 0 {name=l222 sig_type=std_logic lab=vss}
T {diode, holds n2 near 0.72 v at every corner} 2350 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3060 0 0 {name=msp1 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3030 0 0 {name=l223 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 220 3090 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 3060 2 0 {name=l225 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 220 3060 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3060 0 0 {name=mxp1 L=0.5 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 3090 0 0 {name=l227 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 3030 0 0 {name=l228 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 600 3060 2 0 {name=l229 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 3060 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3060 0 0 {name=myp1 L=1.1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 3090 0 0 {name=l231 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1060 3030 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 3060 2 0 {name=l233 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 1060 3060 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {triode, sets n4 near vdd - 0.25 v} 1090 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3060 0 0 {name=msp2 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3030 0 0 {name=l235 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1480 3090 0 0 {name=l236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 3060 2 0 {name=l237 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1480 3060 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3060 0 0 {name=mxp2 L=0.5 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 3090 0 0 {name=l239 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1900 3030 0 0 {name=l240 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1860 3060 2 0 {name=l241 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1900 3060 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 3060 0 0 {name=myp2 L=3.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 3090 0 0 {name=l243 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 2320 3030 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3060 2 0 {name=l245 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 2320 3060 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {triode, sets n3 near vdd - 0.45 v} 2350 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3320 0 0 {name=msci L=1 W=17.13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3350 0 0 {name=l247 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 220 3290 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 3320 2 0 {name=l249 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 220 3320 0 0 {name=l250 sig_type=std_logic lab=vdd}
T {15 ua, stiffer against the top-plate charge} 250 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3320 0 0 {name=mxci L=0.5 W=5.14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3290 0 0 {name=l251 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 640 3350 0 0 {name=l252 sig_type=std_logic lab=sci}
C {lab_pin.sym} 600 3320 2 0 {name=l253 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 640 3320 0 0 {name=l254 sig_type=std_logic lab=vss}
T {input pair replica} 670 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3320 0 0 {name=myci L=3.0 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3290 0 0 {name=l255 sig_type=std_logic lab=sci}
C {lab_pin.sym} 1060 3350 0 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3320 2 0 {name=l257 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1060 3320 0 0 {name=l258 sig_type=std_logic lab=vss}
T {triode, tail drain near 0.25 v} 1090 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3320 0 0 {name=mfs L=1 W=68.52 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 3350 0 0 {name=l259 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 1480 3290 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 3320 2 0 {name=l261 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1480 3320 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {60 ua, about 2 kohm at vy_ref} 1510 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3320 0 0 {name=mfp L=0.5 W=13 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 3350 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 3290 0 0 {name=l264 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 1860 3320 2 0 {name=l265 sig_type=std_logic lab=sci}
C {lab_pin.sym} 1900 3320 0 0 {name=l266 sig_type=std_logic lab=vy_ref}
T {own well, vsg on the tail replica puts vy_ref mid-window} 1930 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 3320 0 0 {name=cvy model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 3290 0 0 {name=l267 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 2300 3350 0 0 {name=l268 sig_type=std_logic lab=vss}
T {decoupling for the vy resets} 2330 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3580 0 0 {name=cvcmi model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3550 0 0 {name=l269 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 200 3610 0 0 {name=l270 sig_type=std_logic lab=vss}
T {holds vcmi against the top-plate switch kicks} 230 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3580 0 0 {name=mson L=1 W=5.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 3610 0 0 {name=l271 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 640 3550 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 3580 2 0 {name=l273 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 640 3580 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3580 0 0 {name=mdon L=0.35 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3550 0 0 {name=l275 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1060 3610 0 0 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3580 2 0 {name=l277 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1060 3580 0 0 {name=l278 sig_type=std_logic lab=vss}
T {mon at 1/40} 1090 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3580 0 0 {name=msop L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3550 0 0 {name=l279 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1480 3610 0 0 {name=l280 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 3580 2 0 {name=l281 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1480 3580 0 0 {name=l282 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3580 0 0 {name=mdop L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 3610 0 0 {name=l283 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1900 3550 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 3580 2 0 {name=l285 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1900 3580 0 0 {name=l286 sig_type=std_logic lab=vdd}
T {mop at 1/40} 1930 3620 0 0 0.2 0.2 {}
C {capa.sym} 2300 3580 0 0 {name=cw_vxp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 3550 0 0 {name=l287 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 2300 3610 0 0 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 200 3840 0 0 {name=cw_vxn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 3810 0 0 {name=l289 sig_type=std_logic lab=vxn}
C {lab_pin.sym} 200 3870 0 0 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 620 3840 0 0 {name=cw_vyp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 3810 0 0 {name=l291 sig_type=std_logic lab=vyp}
C {lab_pin.sym} 620 3870 0 0 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 1040 3840 0 0 {name=cw_vyn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 3810 0 0 {name=l293 sig_type=std_logic lab=vyn}
C {lab_pin.sym} 1040 3870 0 0 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 1460 3840 0 0 {name=cw_gpp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 3810 0 0 {name=l295 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1460 3870 0 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 1880 3840 0 0 {name=cw_gpn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 3810 0 0 {name=l297 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1880 3870 0 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 2300 3840 0 0 {name=cw_voutp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 3810 0 0 {name=l299 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 2300 3870 0 0 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 200 4100 0 0 {name=cw_voutn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 4070 0 0 {name=l301 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 200 4130 0 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 620 4100 0 0 {name=cw_vx2p m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 4070 0 0 {name=l303 sig_type=std_logic lab=vx2p}
C {lab_pin.sym} 620 4130 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 1040 4100 0 0 {name=cw_vx2n m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 4070 0 0 {name=l305 sig_type=std_logic lab=vx2n}
C {lab_pin.sym} 1040 4130 0 0 {name=l306 sig_type=std_logic lab=vss}
