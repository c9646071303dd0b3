v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=voutp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=voutn}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vcmi}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=trim0}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=trim1}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=trim3}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=trim4}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=p1e}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=p1e_n}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=vtbp}
C {iopin.sym} -400 -180 0 0 {name=p15 lab=vtbn}
C {iopin.sym} -400 -150 0 0 {name=p16 lab=tbp0}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=tbp1}
C {iopin.sym} -400 -90 0 0 {name=p18 lab=tbp2}
C {iopin.sym} -400 -60 0 0 {name=p19 lab=tbp3}
C {iopin.sym} -400 -30 0 0 {name=p20 lab=tbp4}
C {iopin.sym} -400 0 0 0 {name=p21 lab=tbn0}
C {iopin.sym} -400 30 0 0 {name=p22 lab=tbn1}
C {iopin.sym} -400 60 0 0 {name=p23 lab=tbn2}
C {iopin.sym} -400 90 0 0 {name=p24 lab=tbn3}
C {iopin.sym} -400 120 0 0 {name=p25 lab=tbn4}
T {bridge resets} -100 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=M2
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 1 {name=l5 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 20 -510 0 1 {name=l6 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} -20 -480 0 0 {name=l7 sig_type=std_logic lab=p1e_n}
C {lab_pin.sym} 20 -480 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {small on purpose: 5.6 kohm at slow_cold
settles the 143 fF bridge node in 1 ns,
and a small gate puts little charge on it} 110 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -600 0 0 {name=M3
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -630 0 1 {name=l9 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 420 -570 0 1 {name=l10 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 380 -600 0 0 {name=l11 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -480 0 0 {name=M4
W=3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -450 0 1 {name=l13 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 420 -510 0 1 {name=l14 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 380 -480 0 0 {name=l15 sig_type=std_logic lab=p1e_n}
C {lab_pin.sym} 420 -480 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {capa.sym} 800 -600 0 0 {name=cw_vtbp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -630 0 0 {name=l17 sig_type=std_logic lab=vtbp}
C {lab_pin.sym} 800 -570 0 0 {name=l18 sig_type=std_logic lab=vss}
T {bridge wires, counted in the bridge size} 830 -560 0 0 0.2 0.2 {}
C {capa.sym} 900 -600 0 0 {name=cw_vtbn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -630 0 0 {name=l19 sig_type=std_logic lab=vtbn}
C {lab_pin.sym} 900 -570 0 0 {name=l20 sig_type=std_logic lab=vss}
T {bit 0} -100 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=M5
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -170 0 1 {name=l21 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} -280 -230 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -200 0 0 {name=l23 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -280 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -110 0 1 {name=l25 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} -280 -50 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -80 0 0 {name=l27 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -280 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
T {static bit} -190 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M7
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l29 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 220 -170 0 1 {name=l30 sig_type=std_logic lab=tbp0}
C {lab_pin.sym} 180 -200 0 0 {name=l31 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 220 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=M8
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -50 0 1 {name=l33 sig_type=std_logic lab=tbp0}
C {lab_pin.sym} 220 -110 0 1 {name=l34 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 180 -80 0 0 {name=l35 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 220 -80 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2.6 kohm at slow_cold, 0.1 ns with
the 16-unit bit. static in use} 310 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=M9
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 -170 0 1 {name=l38 sig_type=std_logic lab=tbp0}
C {lab_pin.sym} 580 -200 0 0 {name=l39 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 620 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -80 0 0 {name=M10
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -50 0 1 {name=l41 sig_type=std_logic lab=tbp0}
C {lab_pin.sym} 620 -110 0 1 {name=l42 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 -80 0 0 {name=l43 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 620 -80 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=M11
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1020 -170 0 1 {name=l46 sig_type=std_logic lab=tbn0}
C {lab_pin.sym} 980 -200 0 0 {name=l47 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -80 0 0 {name=M12
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -50 0 1 {name=l49 sig_type=std_logic lab=tbn0}
C {lab_pin.sym} 1020 -110 0 1 {name=l50 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 980 -80 0 0 {name=l51 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 1020 -80 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=M13
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -230 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 -170 0 1 {name=l54 sig_type=std_logic lab=tbn0}
C {lab_pin.sym} 1380 -200 0 0 {name=l55 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 1420 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -80 0 0 {name=M14
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -50 0 1 {name=l57 sig_type=std_logic lab=tbn0}
C {lab_pin.sym} 1420 -110 0 1 {name=l58 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 -80 0 0 {name=l59 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1420 -80 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {bit 1} -100 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=M15
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 330 0 1 {name=l61 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} -280 270 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 300 0 0 {name=l63 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -280 300 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 420 0 0 {name=M16
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 390 0 1 {name=l65 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} -280 450 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 420 0 0 {name=l67 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -280 420 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=M17
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l69 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 220 330 0 1 {name=l70 sig_type=std_logic lab=tbp1}
C {lab_pin.sym} 180 300 0 0 {name=l71 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 220 300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 420 0 0 {name=M18
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 1 {name=l73 sig_type=std_logic lab=tbp1}
C {lab_pin.sym} 220 390 0 1 {name=l74 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 180 420 0 0 {name=l75 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 220 420 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M19
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 330 0 1 {name=l78 sig_type=std_logic lab=tbp1}
C {lab_pin.sym} 580 300 0 0 {name=l79 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 620 300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 420 0 0 {name=M20
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 450 0 1 {name=l81 sig_type=std_logic lab=tbp1}
C {lab_pin.sym} 620 390 0 1 {name=l82 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 420 0 0 {name=l83 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 420 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M21
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 1 {name=l85 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1020 330 0 1 {name=l86 sig_type=std_logic lab=tbn1}
C {lab_pin.sym} 980 300 0 0 {name=l87 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1020 300 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 420 0 0 {name=M22
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 450 0 1 {name=l89 sig_type=std_logic lab=tbn1}
C {lab_pin.sym} 1020 390 0 1 {name=l90 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 980 420 0 0 {name=l91 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 1020 420 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M23
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 1 {name=l93 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 330 0 1 {name=l94 sig_type=std_logic lab=tbn1}
C {lab_pin.sym} 1380 300 0 0 {name=l95 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 1420 300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 420 0 0 {name=M24
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 450 0 1 {name=l97 sig_type=std_logic lab=tbn1}
C {lab_pin.sym} 1420 390 0 1 {name=l98 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 420 0 0 {name=l99 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 420 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {bit 2} -100 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=M25
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 830 0 1 {name=l101 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} -280 770 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 800 0 0 {name=l103 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -280 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 920 0 0 {name=M26
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 890 0 1 {name=l105 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} -280 950 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 920 0 0 {name=l107 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -280 920 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M27
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=l109 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 220 830 0 1 {name=l110 sig_type=std_logic lab=tbp2}
C {lab_pin.sym} 180 800 0 0 {name=l111 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 220 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 920 0 0 {name=M28
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 950 0 1 {name=l113 sig_type=std_logic lab=tbp2}
C {lab_pin.sym} 220 890 0 1 {name=l114 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 180 920 0 0 {name=l115 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 220 920 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=M29
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 1 {name=l117 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 830 0 1 {name=l118 sig_type=std_logic lab=tbp2}
C {lab_pin.sym} 580 800 0 0 {name=l119 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 620 800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 920 0 0 {name=M30
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 950 0 1 {name=l121 sig_type=std_logic lab=tbp2}
C {lab_pin.sym} 620 890 0 1 {name=l122 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 920 0 0 {name=l123 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 920 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=M31
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 1 {name=l125 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1020 830 0 1 {name=l126 sig_type=std_logic lab=tbn2}
C {lab_pin.sym} 980 800 0 0 {name=l127 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1020 800 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 920 0 0 {name=M32
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 950 0 1 {name=l129 sig_type=std_logic lab=tbn2}
C {lab_pin.sym} 1020 890 0 1 {name=l130 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 980 920 0 0 {name=l131 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 1020 920 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=M33
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 1 {name=l133 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 830 0 1 {name=l134 sig_type=std_logic lab=tbn2}
C {lab_pin.sym} 1380 800 0 0 {name=l135 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 1420 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 920 0 0 {name=M34
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 950 0 1 {name=l137 sig_type=std_logic lab=tbn2}
C {lab_pin.sym} 1420 890 0 1 {name=l138 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 920 0 0 {name=l139 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1420 920 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {bit 3} -100 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1300 0 0 {name=M35
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 1330 0 1 {name=l141 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} -280 1270 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1300 0 0 {name=l143 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -280 1300 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1420 0 0 {name=M36
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 1390 0 1 {name=l145 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} -280 1450 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1420 0 0 {name=l147 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -280 1420 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=M37
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1270 0 1 {name=l149 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 220 1330 0 1 {name=l150 sig_type=std_logic lab=tbp3}
C {lab_pin.sym} 180 1300 0 0 {name=l151 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 220 1300 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1420 0 0 {name=M38
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1450 0 1 {name=l153 sig_type=std_logic lab=tbp3}
C {lab_pin.sym} 220 1390 0 1 {name=l154 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 180 1420 0 0 {name=l155 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 220 1420 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1300 0 0 {name=M39
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1270 0 1 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 1330 0 1 {name=l158 sig_type=std_logic lab=tbp3}
C {lab_pin.sym} 580 1300 0 0 {name=l159 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 620 1300 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1420 0 0 {name=M40
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1450 0 1 {name=l161 sig_type=std_logic lab=tbp3}
C {lab_pin.sym} 620 1390 0 1 {name=l162 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 1420 0 0 {name=l163 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 620 1420 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=M41
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 1270 0 1 {name=l165 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1020 1330 0 1 {name=l166 sig_type=std_logic lab=tbn3}
C {lab_pin.sym} 980 1300 0 0 {name=l167 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1020 1300 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1420 0 0 {name=M42
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 1450 0 1 {name=l169 sig_type=std_logic lab=tbn3}
C {lab_pin.sym} 1020 1390 0 1 {name=l170 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 980 1420 0 0 {name=l171 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 1020 1420 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1300 0 0 {name=M43
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1270 0 1 {name=l173 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 1330 0 1 {name=l174 sig_type=std_logic lab=tbn3}
C {lab_pin.sym} 1380 1300 0 0 {name=l175 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 1420 1300 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1420 0 0 {name=M44
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1450 0 1 {name=l177 sig_type=std_logic lab=tbn3}
C {lab_pin.sym} 1420 1390 0 1 {name=l178 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 1420 0 0 {name=l179 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1420 1420 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {bit 4} -100 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1800 0 0 {name=M45
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 1830 0 1 {name=l181 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} -280 1770 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 1800 0 0 {name=l183 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -280 1800 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1920 0 0 {name=M46
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 1890 0 1 {name=l185 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} -280 1950 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1920 0 0 {name=l187 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -280 1920 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1800 0 0 {name=M47
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1770 0 1 {name=l189 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 220 1830 0 1 {name=l190 sig_type=std_logic lab=tbp4}
C {lab_pin.sym} 180 1800 0 0 {name=l191 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 220 1800 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1920 0 0 {name=M48
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 1950 0 1 {name=l193 sig_type=std_logic lab=tbp4}
C {lab_pin.sym} 220 1890 0 1 {name=l194 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 180 1920 0 0 {name=l195 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 220 1920 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=M49
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 1 {name=l197 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 1830 0 1 {name=l198 sig_type=std_logic lab=tbp4}
C {lab_pin.sym} 580 1800 0 0 {name=l199 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 620 1800 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1920 0 0 {name=M50
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1950 0 1 {name=l201 sig_type=std_logic lab=tbp4}
C {lab_pin.sym} 620 1890 0 1 {name=l202 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 1920 0 0 {name=l203 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 620 1920 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1800 0 0 {name=M51
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 1770 0 1 {name=l205 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1020 1830 0 1 {name=l206 sig_type=std_logic lab=tbn4}
C {lab_pin.sym} 980 1800 0 0 {name=l207 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1020 1800 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1920 0 0 {name=M52
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 1950 0 1 {name=l209 sig_type=std_logic lab=tbn4}
C {lab_pin.sym} 1020 1890 0 1 {name=l210 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 980 1920 0 0 {name=l211 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 1020 1920 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1800 0 0 {name=M53
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1770 0 1 {name=l213 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 1830 0 1 {name=l214 sig_type=std_logic lab=tbn4}
C {lab_pin.sym} 1380 1800 0 0 {name=l215 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 1420 1800 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1920 0 0 {name=M54
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1950 0 1 {name=l217 sig_type=std_logic lab=tbn4}
C {lab_pin.sym} 1420 1890 0 1 {name=l218 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 1920 0 0 {name=l219 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1420 1920 0 1 {name=l220 sig_type=std_logic lab=vdd}
