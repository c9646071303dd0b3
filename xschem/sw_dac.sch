v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=refp}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=refn}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=b}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=sel_a}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=sel_b}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=sel_a_n}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=sel_b_n}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=p1}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=p1_n}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=p2}
T {input gate} -100 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1
W=48
L=0.35
nf=8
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
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=M2
W=160
L=0.35
nf=16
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
C {lab_pin.sym} 20 -510 0 1 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -450 0 1 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -480 0 0 {name=l7 sig_type=std_logic lab=p1_n}
C {lab_pin.sym} 20 -480 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {95 ohm worst at slow_cold over 0.5 to 1.3 v.
the pmos alone carries 1.0 to 1.3 v there.
no dummies: it opens after p1e, so its
charge lands on b and never reaches vx} 110 -500 0 0 0.2 0.2 {}
T {reference devices} 500 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=M3
W=48
L=0.35
nf=6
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
C {lab_pin.sym} 620 -630 0 1 {name=l9 sig_type=std_logic lab=refp}
C {lab_pin.sym} 620 -570 0 1 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 -600 0 0 {name=l11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {146 ohm at 1.3 v, slow_cold. with the
156 fF unit the pole is near 7 GHz} 710 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M4
W=16
L=0.35
nf=2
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
C {lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -370 0 1 {name=l14 sig_type=std_logic lab=refn}
C {lab_pin.sym} 580 -400 0 0 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {139 ohm at 0.5 v, slow_cold} 710 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=M13
W=36
L=0.35
nf=6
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
C {lab_pin.sym} 1020 -430 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 -370 0 1 {name=l18 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 980 -400 0 0 {name=l19 sig_type=std_logic lab=gc}
C {lab_pin.sym} 1020 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -280 0 0 {name=M14
W=96
L=0.35
nf=12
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
C {lab_pin.sym} 1020 -310 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 -250 0 1 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 -280 0 0 {name=l23 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 1020 -280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {vcm path for the middle level.
145 ohm at 0.9 v, slow_cold} 1110 -420 0 0 0.2 0.2 {}
T {gating: refp for both selects high, refn for both low, vcm for one of each, all in p2} -100 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5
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
C {lab_pin.sym} 20 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 -100 0 0 {name=l27 sig_type=std_logic lab=sel_a}
C {lab_pin.sym} 20 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M6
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
C {lab_pin.sym} 220 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 180 -100 0 0 {name=l31 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 220 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M7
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
C {lab_pin.sym} 420 -130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 -100 0 0 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M8
W=3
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
C {lab_pin.sym} 20 10 0 1 {name=l37 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 70 0 1 {name=l38 sig_type=std_logic lab=nand1}
C {lab_pin.sym} -20 40 0 0 {name=l39 sig_type=std_logic lab=sel_a}
C {lab_pin.sym} 20 40 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M9
W=3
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
C {lab_pin.sym} 20 130 0 1 {name=l41 sig_type=std_logic lab=nand1}
C {lab_pin.sym} 20 190 0 1 {name=l42 sig_type=std_logic lab=nand2}
C {lab_pin.sym} -20 160 0 0 {name=l43 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 20 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M10
W=3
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
C {lab_pin.sym} 20 250 0 1 {name=l45 sig_type=std_logic lab=nand2}
C {lab_pin.sym} 20 310 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 280 0 0 {name=l47 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 280 0 1 {name=l48 sig_type=std_logic lab=vss}
T {series nmos at 3 keep the edge of a two-input nand.
b follows its reference within 0.1 mv 1 ns after
p2 rises at slow_cold, 2.5 ns at a full-scale code} 110 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l50 sig_type=std_logic lab=gn_x}
C {lab_pin.sym} 580 -100 0 0 {name=l51 sig_type=std_logic lab=sel_a_n}
C {lab_pin.sym} 620 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l54 sig_type=std_logic lab=gn_x}
C {lab_pin.sym} 780 -100 0 0 {name=l55 sig_type=std_logic lab=sel_b_n}
C {lab_pin.sym} 820 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -70 0 1 {name=l58 sig_type=std_logic lab=gn_x}
C {lab_pin.sym} 980 -100 0 0 {name=l59 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=M16
W=1.5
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
C {lab_pin.sym} 620 10 0 1 {name=l61 sig_type=std_logic lab=gn_x}
C {lab_pin.sym} 620 70 0 1 {name=l62 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 580 40 0 0 {name=l63 sig_type=std_logic lab=sel_a_n}
C {lab_pin.sym} 620 40 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M17
W=1.5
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
C {lab_pin.sym} 620 130 0 1 {name=l65 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 620 190 0 1 {name=l66 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 580 160 0 0 {name=l67 sig_type=std_logic lab=sel_b_n}
C {lab_pin.sym} 620 160 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=M18
W=1.5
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
C {lab_pin.sym} 620 250 0 1 {name=l69 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 620 310 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 280 0 0 {name=l71 sig_type=std_logic lab=p2}
C {lab_pin.sym} 620 280 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=M19
W=4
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
C {lab_pin.sym} 1020 10 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 70 0 1 {name=l74 sig_type=std_logic lab=gn}
C {lab_pin.sym} 980 40 0 0 {name=l75 sig_type=std_logic lab=gn_x}
C {lab_pin.sym} 1020 40 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M20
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 130 0 1 {name=l77 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1020 190 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l79 sig_type=std_logic lab=gn_x}
C {lab_pin.sym} 1020 160 0 1 {name=l80 sig_type=std_logic lab=vss}
T {small first gates keep the comparator's load
low: each t drives the selects of four cells} 710 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=M21
W=1.5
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
C {lab_pin.sym} 1420 250 0 1 {name=l81 sig_type=std_logic lab=gc_x}
C {lab_pin.sym} 1420 310 0 1 {name=l82 sig_type=std_logic lab=oai1}
C {lab_pin.sym} 1380 280 0 0 {name=l83 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 280 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M22
W=1.5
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
C {lab_pin.sym} 1420 370 0 1 {name=l85 sig_type=std_logic lab=oai1}
C {lab_pin.sym} 1420 430 0 1 {name=l86 sig_type=std_logic lab=oai2}
C {lab_pin.sym} 1380 400 0 0 {name=l87 sig_type=std_logic lab=sel_a}
C {lab_pin.sym} 1420 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M23
W=1.5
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
C {lab_pin.sym} 1620 370 0 1 {name=l89 sig_type=std_logic lab=oai1}
C {lab_pin.sym} 1620 430 0 1 {name=l90 sig_type=std_logic lab=oai2}
C {lab_pin.sym} 1580 400 0 0 {name=l91 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1620 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=M24
W=1.5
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
C {lab_pin.sym} 1420 490 0 1 {name=l93 sig_type=std_logic lab=oai2}
C {lab_pin.sym} 1420 550 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 520 0 0 {name=l95 sig_type=std_logic lab=sel_a_n}
C {lab_pin.sym} 1420 520 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=M25
W=1.5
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
C {lab_pin.sym} 1620 490 0 1 {name=l97 sig_type=std_logic lab=oai2}
C {lab_pin.sym} 1620 550 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l99 sig_type=std_logic lab=sel_b_n}
C {lab_pin.sym} 1620 520 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M26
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l102 sig_type=std_logic lab=gc_x}
C {lab_pin.sym} 1380 -100 0 0 {name=l103 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 -100 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M27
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -70 0 1 {name=l106 sig_type=std_logic lab=oai3}
C {lab_pin.sym} 1580 -100 0 0 {name=l107 sig_type=std_logic lab=sel_a}
C {lab_pin.sym} 1620 -100 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 20 0 0 {name=M28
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -10 0 1 {name=l109 sig_type=std_logic lab=oai3}
C {lab_pin.sym} 1620 50 0 1 {name=l110 sig_type=std_logic lab=gc_x}
C {lab_pin.sym} 1580 20 0 0 {name=l111 sig_type=std_logic lab=sel_b}
C {lab_pin.sym} 1620 20 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M29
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -70 0 1 {name=l114 sig_type=std_logic lab=oai4}
C {lab_pin.sym} 1780 -100 0 0 {name=l115 sig_type=std_logic lab=sel_a_n}
C {lab_pin.sym} 1820 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 20 0 0 {name=M30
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -10 0 1 {name=l117 sig_type=std_logic lab=oai4}
C {lab_pin.sym} 1820 50 0 1 {name=l118 sig_type=std_logic lab=gc_x}
C {lab_pin.sym} 1780 20 0 0 {name=l119 sig_type=std_logic lab=sel_b_n}
C {lab_pin.sym} 1820 20 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {the selects settle after p1e falls, before p2
rises, so the vcm path never opens at a
reference edge} 1710 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M31
W=8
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
C {lab_pin.sym} 2020 -130 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -70 0 1 {name=l122 sig_type=std_logic lab=gc}
C {lab_pin.sym} 1980 -100 0 0 {name=l123 sig_type=std_logic lab=gc_x}
C {lab_pin.sym} 2020 -100 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 40 0 0 {name=M32
W=4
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
C {lab_pin.sym} 2020 10 0 1 {name=l125 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2020 70 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 40 0 0 {name=l127 sig_type=std_logic lab=gc_x}
C {lab_pin.sym} 2020 40 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M33
W=12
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
C {lab_pin.sym} 2220 -130 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -70 0 1 {name=l130 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 2180 -100 0 0 {name=l131 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2220 -100 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 40 0 0 {name=M34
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
C {lab_pin.sym} 2220 10 0 1 {name=l133 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 2220 70 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 40 0 0 {name=l135 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2220 40 0 1 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 2500 -600 0 0 {name=cw_gp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 -630 0 0 {name=l137 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2500 -570 0 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 2600 -600 0 0 {name=cw_gn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -630 0 0 {name=l139 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2600 -570 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 2700 -600 0 0 {name=cw_gc m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 -630 0 0 {name=l141 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2700 -570 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 2800 -600 0 0 {name=cw_gc_n m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 -630 0 0 {name=l143 sig_type=std_logic lab=gc_n}
C {lab_pin.sym} 2800 -570 0 0 {name=l144 sig_type=std_logic lab=vss}
T {local gate nets} 2530 -560 0 0 0.2 0.2 {}
C {capa.sym} 3000 -600 0 0 {name=cw_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -630 0 0 {name=l145 sig_type=std_logic lab=b}
C {lab_pin.sym} 3000 -570 0 0 {name=l146 sig_type=std_logic lab=vss}
T {bottom plate wire} 3030 -560 0 0 0.2 0.2 {}
