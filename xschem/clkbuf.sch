v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=p1}
C {ipin.sym} -300 -510 0 0 {name=p4 lab=p1e}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=p2}
C {opin.sym} -300 -450 0 0 {name=p6 lab=p1b}
C {opin.sym} -300 -420 0 0 {name=p7 lab=p1b_n}
C {opin.sym} -300 -390 0 0 {name=p8 lab=p1eb}
C {opin.sym} -300 -360 0 0 {name=p9 lab=p1eb_n}
C {opin.sym} -300 -330 0 0 {name=p10 lab=p2b}
C {opin.sym} -300 -300 0 0 {name=p11 lab=p2b_n}
T {p1} 100 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=Mp1_c0p
W=4.9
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
C {lab_pin.sym} 120 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 -570 0 1 {name=l3 sig_type=std_logic lab=p1_c1}
C {lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {three stages at fanout 4.3 for the complement} 160 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=Mp1_c0n
W=1.4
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
C {lab_pin.sym} 120 -510 0 1 {name=l5 sig_type=std_logic lab=p1_c1}
C {lab_pin.sym} 80 -480 0 0 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 -450 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -480 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -600 0 0 {name=Mp1_c1p
W=21
L=0.15
nf=4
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
C {lab_pin.sym} 380 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -600 0 0 {name=l10 sig_type=std_logic lab=p1_c1}
C {lab_pin.sym} 380 -570 0 1 {name=l11 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 380 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -480 0 0 {name=Mp1_c1n
W=6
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
C {lab_pin.sym} 380 -510 0 1 {name=l13 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 340 -480 0 0 {name=l14 sig_type=std_logic lab=p1_c1}
C {lab_pin.sym} 380 -450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=Mp1_c2p
W=91
L=0.15
nf=15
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
C {lab_pin.sym} 640 -630 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -600 0 0 {name=l18 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 640 -570 0 1 {name=l19 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 640 -600 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {n 26, p 91: 1 pf of switch gates with edges under 200 ps} 680 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -480 0 0 {name=Mp1_c2n
W=26
L=0.15
nf=4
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
C {lab_pin.sym} 640 -510 0 1 {name=l21 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 600 -480 0 0 {name=l22 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 640 -450 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -480 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=Mp1_t0p
W=3.5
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
C {lab_pin.sym} 120 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l26 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 -270 0 1 {name=l27 sig_type=std_logic lab=p1_t1}
C {lab_pin.sym} 120 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {four stages at fanout 3 match the three above} 160 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=Mp1_t0n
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
C {lab_pin.sym} 120 -210 0 1 {name=l29 sig_type=std_logic lab=p1_t1}
C {lab_pin.sym} 80 -180 0 0 {name=l30 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 -150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -180 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 -300 0 0 {name=Mp1_t1p
W=10.15
L=0.15
nf=2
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
C {lab_pin.sym} 380 -330 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -300 0 0 {name=l34 sig_type=std_logic lab=p1_t1}
C {lab_pin.sym} 380 -270 0 1 {name=l35 sig_type=std_logic lab=p1_t2}
C {lab_pin.sym} 380 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -180 0 0 {name=Mp1_t1n
W=2.9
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
C {lab_pin.sym} 380 -210 0 1 {name=l37 sig_type=std_logic lab=p1_t2}
C {lab_pin.sym} 340 -180 0 0 {name=l38 sig_type=std_logic lab=p1_t1}
C {lab_pin.sym} 380 -150 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -180 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=Mp1_t2p
W=30.45
L=0.15
nf=5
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
C {lab_pin.sym} 640 -330 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -300 0 0 {name=l42 sig_type=std_logic lab=p1_t2}
C {lab_pin.sym} 640 -270 0 1 {name=l43 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 640 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -180 0 0 {name=Mp1_t2n
W=8.7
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
C {lab_pin.sym} 640 -210 0 1 {name=l45 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 600 -180 0 0 {name=l46 sig_type=std_logic lab=p1_t2}
C {lab_pin.sym} 640 -150 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -180 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -300 0 0 {name=Mp1_t3p
W=91
L=0.15
nf=15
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
C {lab_pin.sym} 900 -330 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -300 0 0 {name=l50 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 900 -270 0 1 {name=l51 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 900 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 -180 0 0 {name=Mp1_t3n
W=26
L=0.15
nf=4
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
C {lab_pin.sym} 900 -210 0 1 {name=l53 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 860 -180 0 0 {name=l54 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 900 -150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -180 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=Mp1_x1p
W=1.75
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
C {lab_pin.sym} 1320 -630 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -600 0 0 {name=l58 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 1320 -570 0 1 {name=l59 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 1320 -600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {weak cross-coupled pair pulls the two crossings together} 1360 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -480 0 0 {name=Mp1_x1n
W=0.5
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
C {lab_pin.sym} 1320 -510 0 1 {name=l61 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 1280 -480 0 0 {name=l62 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 1320 -450 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -480 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=Mp1_x2p
W=1.75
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
C {lab_pin.sym} 1580 -630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -600 0 0 {name=l66 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 1580 -570 0 1 {name=l67 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 1580 -600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -480 0 0 {name=Mp1_x2n
W=0.5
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
C {lab_pin.sym} 1580 -510 0 1 {name=l69 sig_type=std_logic lab=p1_c2}
C {lab_pin.sym} 1540 -480 0 0 {name=l70 sig_type=std_logic lab=p1_t3}
C {lab_pin.sym} 1580 -450 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -480 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 1800 -600 0 0 {name=cw_p1b m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -630 0 1 {name=l73 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1800 -570 0 1 {name=l74 sig_type=std_logic lab=vss}
T {output crosses the macro} 1830 -640 0 0 0.25 0.25 {}
C {capa.sym} 1950 -600 0 0 {name=cw_p1b_n m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1950 -630 0 1 {name=l75 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 1950 -570 0 1 {name=l76 sig_type=std_logic lab=vss}
T {p1e} 100 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Mp1e_c0p
W=4.9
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
C {lab_pin.sym} 120 70 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l78 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 120 130 0 1 {name=l79 sig_type=std_logic lab=p1e_c1}
C {lab_pin.sym} 120 100 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=Mp1e_c0n
W=1.4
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
C {lab_pin.sym} 120 190 0 1 {name=l81 sig_type=std_logic lab=p1e_c1}
C {lab_pin.sym} 80 220 0 0 {name=l82 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 120 250 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 220 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=Mp1e_c1p
W=21
L=0.15
nf=4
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
C {lab_pin.sym} 380 70 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 100 0 0 {name=l86 sig_type=std_logic lab=p1e_c1}
C {lab_pin.sym} 380 130 0 1 {name=l87 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 380 100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=Mp1e_c1n
W=6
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
C {lab_pin.sym} 380 190 0 1 {name=l89 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 340 220 0 0 {name=l90 sig_type=std_logic lab=p1e_c1}
C {lab_pin.sym} 380 250 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=Mp1e_c2p
W=91
L=0.15
nf=15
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
C {lab_pin.sym} 640 70 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l94 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 640 130 0 1 {name=l95 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 640 100 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=Mp1e_c2n
W=26
L=0.15
nf=4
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
C {lab_pin.sym} 640 190 0 1 {name=l97 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 600 220 0 0 {name=l98 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 640 250 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 220 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=Mp1e_t0p
W=3.5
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
C {lab_pin.sym} 120 370 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l102 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 120 430 0 1 {name=l103 sig_type=std_logic lab=p1e_t1}
C {lab_pin.sym} 120 400 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=Mp1e_t0n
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
C {lab_pin.sym} 120 490 0 1 {name=l105 sig_type=std_logic lab=p1e_t1}
C {lab_pin.sym} 80 520 0 0 {name=l106 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 120 550 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 520 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=Mp1e_t1p
W=10.15
L=0.15
nf=2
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
C {lab_pin.sym} 380 370 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l110 sig_type=std_logic lab=p1e_t1}
C {lab_pin.sym} 380 430 0 1 {name=l111 sig_type=std_logic lab=p1e_t2}
C {lab_pin.sym} 380 400 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=Mp1e_t1n
W=2.9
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
C {lab_pin.sym} 380 490 0 1 {name=l113 sig_type=std_logic lab=p1e_t2}
C {lab_pin.sym} 340 520 0 0 {name=l114 sig_type=std_logic lab=p1e_t1}
C {lab_pin.sym} 380 550 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=Mp1e_t2p
W=30.45
L=0.15
nf=5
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
C {lab_pin.sym} 640 370 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 400 0 0 {name=l118 sig_type=std_logic lab=p1e_t2}
C {lab_pin.sym} 640 430 0 1 {name=l119 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 640 400 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=Mp1e_t2n
W=8.7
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
C {lab_pin.sym} 640 490 0 1 {name=l121 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 600 520 0 0 {name=l122 sig_type=std_logic lab=p1e_t2}
C {lab_pin.sym} 640 550 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=Mp1e_t3p
W=91
L=0.15
nf=15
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
C {lab_pin.sym} 900 370 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l126 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 900 430 0 1 {name=l127 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 900 400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=Mp1e_t3n
W=26
L=0.15
nf=4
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
C {lab_pin.sym} 900 490 0 1 {name=l129 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 860 520 0 0 {name=l130 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 900 550 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 520 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=Mp1e_x1p
W=1.75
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
C {lab_pin.sym} 1320 70 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l134 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 1320 130 0 1 {name=l135 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 1320 100 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=Mp1e_x1n
W=0.5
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
C {lab_pin.sym} 1320 190 0 1 {name=l137 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 1280 220 0 0 {name=l138 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 1320 250 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 100 0 0 {name=Mp1e_x2p
W=1.75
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
C {lab_pin.sym} 1580 70 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 100 0 0 {name=l142 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 1580 130 0 1 {name=l143 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 1580 100 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=Mp1e_x2n
W=0.5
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
C {lab_pin.sym} 1580 190 0 1 {name=l145 sig_type=std_logic lab=p1e_c2}
C {lab_pin.sym} 1540 220 0 0 {name=l146 sig_type=std_logic lab=p1e_t3}
C {lab_pin.sym} 1580 250 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 1800 100 0 0 {name=cw_p1eb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 70 0 1 {name=l149 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1800 130 0 1 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 1950 100 0 0 {name=cw_p1eb_n m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1950 70 0 1 {name=l151 sig_type=std_logic lab=p1eb_n}
C {lab_pin.sym} 1950 130 0 1 {name=l152 sig_type=std_logic lab=vss}
T {p2} 100 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=Mp2_c0p
W=4.9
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
C {lab_pin.sym} 120 770 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l154 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 830 0 1 {name=l155 sig_type=std_logic lab=p2_c1}
C {lab_pin.sym} 120 800 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 920 0 0 {name=Mp2_c0n
W=1.4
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
C {lab_pin.sym} 120 890 0 1 {name=l157 sig_type=std_logic lab=p2_c1}
C {lab_pin.sym} 80 920 0 0 {name=l158 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 950 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 920 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=Mp2_c1p
W=21
L=0.15
nf=4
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
C {lab_pin.sym} 380 770 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l162 sig_type=std_logic lab=p2_c1}
C {lab_pin.sym} 380 830 0 1 {name=l163 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 380 800 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 920 0 0 {name=Mp2_c1n
W=6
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
C {lab_pin.sym} 380 890 0 1 {name=l165 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 340 920 0 0 {name=l166 sig_type=std_logic lab=p2_c1}
C {lab_pin.sym} 380 950 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 920 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=Mp2_c2p
W=91
L=0.15
nf=15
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
C {lab_pin.sym} 640 770 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 800 0 0 {name=l170 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 640 830 0 1 {name=l171 sig_type=std_logic lab=p2b_n}
C {lab_pin.sym} 640 800 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 920 0 0 {name=Mp2_c2n
W=26
L=0.15
nf=4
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
C {lab_pin.sym} 640 890 0 1 {name=l173 sig_type=std_logic lab=p2b_n}
C {lab_pin.sym} 600 920 0 0 {name=l174 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 640 950 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 920 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=Mp2_t0p
W=3.5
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
C {lab_pin.sym} 120 1070 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l178 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 1130 0 1 {name=l179 sig_type=std_logic lab=p2_t1}
C {lab_pin.sym} 120 1100 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1220 0 0 {name=Mp2_t0n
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
C {lab_pin.sym} 120 1190 0 1 {name=l181 sig_type=std_logic lab=p2_t1}
C {lab_pin.sym} 80 1220 0 0 {name=l182 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 1250 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1220 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=Mp2_t1p
W=10.15
L=0.15
nf=2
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
C {lab_pin.sym} 380 1070 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1100 0 0 {name=l186 sig_type=std_logic lab=p2_t1}
C {lab_pin.sym} 380 1130 0 1 {name=l187 sig_type=std_logic lab=p2_t2}
C {lab_pin.sym} 380 1100 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1220 0 0 {name=Mp2_t1n
W=2.9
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
C {lab_pin.sym} 380 1190 0 1 {name=l189 sig_type=std_logic lab=p2_t2}
C {lab_pin.sym} 340 1220 0 0 {name=l190 sig_type=std_logic lab=p2_t1}
C {lab_pin.sym} 380 1250 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1220 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 1100 0 0 {name=Mp2_t2p
W=30.45
L=0.15
nf=5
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
C {lab_pin.sym} 640 1070 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1100 0 0 {name=l194 sig_type=std_logic lab=p2_t2}
C {lab_pin.sym} 640 1130 0 1 {name=l195 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 640 1100 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1220 0 0 {name=Mp2_t2n
W=8.7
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
C {lab_pin.sym} 640 1190 0 1 {name=l197 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 600 1220 0 0 {name=l198 sig_type=std_logic lab=p2_t2}
C {lab_pin.sym} 640 1250 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1220 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 1100 0 0 {name=Mp2_t3p
W=91
L=0.15
nf=15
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
C {lab_pin.sym} 900 1070 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1100 0 0 {name=l202 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 900 1130 0 1 {name=l203 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 900 1100 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 1220 0 0 {name=Mp2_t3n
W=26
L=0.15
nf=4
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
C {lab_pin.sym} 900 1190 0 1 {name=l205 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 860 1220 0 0 {name=l206 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 900 1250 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1220 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=Mp2_x1p
W=1.75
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
C {lab_pin.sym} 1320 770 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l210 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 1320 830 0 1 {name=l211 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 1320 800 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 920 0 0 {name=Mp2_x1n
W=0.5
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
C {lab_pin.sym} 1320 890 0 1 {name=l213 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 1280 920 0 0 {name=l214 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 1320 950 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 920 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=Mp2_x2p
W=1.75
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
C {lab_pin.sym} 1580 770 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l218 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 1580 830 0 1 {name=l219 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 1580 800 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 920 0 0 {name=Mp2_x2n
W=0.5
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
C {lab_pin.sym} 1580 890 0 1 {name=l221 sig_type=std_logic lab=p2_c2}
C {lab_pin.sym} 1540 920 0 0 {name=l222 sig_type=std_logic lab=p2_t3}
C {lab_pin.sym} 1580 950 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 920 0 1 {name=l224 sig_type=std_logic lab=vss}
C {capa.sym} 1800 800 0 0 {name=cw_p2b m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 770 0 1 {name=l225 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1800 830 0 1 {name=l226 sig_type=std_logic lab=vss}
C {capa.sym} 1950 800 0 0 {name=cw_p2b_n m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1950 770 0 1 {name=l227 sig_type=std_logic lab=p2b_n}
C {lab_pin.sym} 1950 830 0 1 {name=l228 sig_type=std_logic lab=vss}
