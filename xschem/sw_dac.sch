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
C {iopin.sym} -400 -450 0 0 {name=p6 lab=b}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=sel}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=p1_n}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=p2}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=p2_n}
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
C {lab_pin.sym} 20 -450 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -510 0 1 {name=l6 sig_type=std_logic lab=vin}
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
C {lab_pin.sym} 620 -570 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -630 0 1 {name=l10 sig_type=std_logic lab=refp}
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
T {gating: gp low for sel and p2, gn high for !sel and p2} -100 -180 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 20 -70 0 1 {name=l17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l19 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 220 -70 0 1 {name=l21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 -130 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M7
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
C {lab_pin.sym} 20 10 0 1 {name=l25 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 70 0 1 {name=l26 sig_type=std_logic lab=nand}
C {lab_pin.sym} -20 40 0 0 {name=l27 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 40 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M8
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
C {lab_pin.sym} 20 130 0 1 {name=l29 sig_type=std_logic lab=nand}
C {lab_pin.sym} 20 190 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l31 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {b settles to its reference within 0.1 mv
1.2 ns after p2 rises, at slow_cold} 110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M9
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
C {lab_pin.sym} 620 -70 0 1 {name=l33 sig_type=std_logic lab=nor}
C {lab_pin.sym} 620 -130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l35 sig_type=std_logic lab=sel}
C {lab_pin.sym} 620 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=M10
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
C {lab_pin.sym} 620 50 0 1 {name=l37 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 -10 0 1 {name=l38 sig_type=std_logic lab=nor}
C {lab_pin.sym} 580 20 0 0 {name=l39 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} 620 20 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {series pmos doubled for a balanced edge} 710 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M11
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
C {lab_pin.sym} 620 130 0 1 {name=l41 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 190 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l43 sig_type=std_logic lab=sel}
C {lab_pin.sym} 620 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M12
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
C {lab_pin.sym} 820 130 0 1 {name=l45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 820 190 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l47 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} 820 160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 1100 -600 0 0 {name=cw_gp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -630 0 0 {name=l49 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 -570 0 0 {name=l50 sig_type=std_logic lab=vss}
T {local gate nets} 1130 -560 0 0 0.2 0.2 {}
C {capa.sym} 1300 -600 0 0 {name=cw_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -630 0 0 {name=l51 sig_type=std_logic lab=b}
C {lab_pin.sym} 1300 -570 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bottom plate wire} 1330 -560 0 0 0.2 0.2 {}
C {capa.sym} 1200 -600 0 0 {name=cw_gn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -630 0 0 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1200 -570 0 0 {name=l54 sig_type=std_logic lab=vss}
