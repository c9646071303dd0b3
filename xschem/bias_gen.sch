v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -540 0 0 {name=p3 lab=iamp}
C {opin.sym} -300 -510 0 0 {name=p4 lab=icm}
T {constant-gm core} 100 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M3
W=8
L=1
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
C {lab_pin.sym} 120 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -370 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {w/l 8 at 10 ua, l 1 for matching and output resistance} 160 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=M4
W=8
L=1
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
C {lab_pin.sym} 380 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -370 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M1
W=4
L=1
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
C {lab_pin.sym} 380 -230 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 -200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 -170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit of the 1:4 pair} 420 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -200 0 0 {name=M2a
W=4
L=1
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
C {lab_pin.sym} -140 -230 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -200 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -140 -170 0 1 {name=l15 sig_type=std_logic lab=vr}
C {lab_pin.sym} -140 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four units, k = 4} -100 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 -200 0 0 {name=M2b
W=4
L=1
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
C {lab_pin.sym} -400 -230 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -440 -200 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -400 -170 0 1 {name=l19 sig_type=std_logic lab=vr}
C {lab_pin.sym} -400 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -680 -200 0 0 {name=M2c
W=4
L=1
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
C {lab_pin.sym} -660 -230 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -700 -200 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -660 -170 0 1 {name=l23 sig_type=std_logic lab=vr}
C {lab_pin.sym} -660 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -940 -200 0 0 {name=M2d
W=4
L=1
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
C {lab_pin.sym} -920 -230 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -960 -200 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -920 -170 0 1 {name=l27 sig_type=std_logic lab=vr}
C {lab_pin.sym} -920 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R1
L=5.8
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 100 -30 0 1 {name=l29 sig_type=std_logic lab=vr}
C {lab_pin.sym} 100 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {res_high_po sets gm = 1/r, about 7 kohm for 10 ua} 130 -40 0 0 0.25 0.25 {}
T {cascode bias} 800 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -400 0 0 {name=M7
W=2
L=1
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
C {lab_pin.sym} 900 -430 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -400 0 0 {name=l33 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 900 -370 0 1 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 900 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {quarter-size diode sets vbpc about 0.16 v below vbp} 940 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=M8
W=4
L=1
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
C {lab_pin.sym} 900 -230 0 1 {name=l36 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 860 -200 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 -170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -200 0 1 {name=l39 sig_type=std_logic lab=vss}
T {outputs} 1300 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M5
W=8
L=1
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
C {lab_pin.sym} 1420 -430 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -370 0 1 {name=l42 sig_type=std_logic lab=namp}
C {lab_pin.sym} 1420 -400 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {10 ua into the amplifier} 1460 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M9
W=8
L=0.5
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
C {lab_pin.sym} 1420 -230 0 1 {name=l44 sig_type=std_logic lab=namp}
C {lab_pin.sym} 1380 -200 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 -170 0 1 {name=l46 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1420 -200 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {cascode keeps the copy flat to 1.3 v} 1460 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -400 0 0 {name=M6
W=8
L=1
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
C {lab_pin.sym} 1680 -430 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -400 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1680 -370 0 1 {name=l50 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 1680 -400 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {10 ua into the cmfb} 1720 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -200 0 0 {name=M10
W=8
L=0.5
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
C {lab_pin.sym} 1680 -230 0 1 {name=l52 sig_type=std_logic lab=ncm}
C {lab_pin.sym} 1640 -200 0 0 {name=l53 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1680 -170 0 1 {name=l54 sig_type=std_logic lab=icm}
C {lab_pin.sym} 1680 -200 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {start-up} 2000 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -400 0 0 {name=M11
W=0.42
L=20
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
C {lab_pin.sym} 2200 -430 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 -400 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -370 0 1 {name=l58 sig_type=std_logic lab=su}
C {lab_pin.sym} 2200 -400 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {long weak load, 0.5 ua standing once running} 2240 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -200 0 0 {name=M12
W=4
L=1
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
C {lab_pin.sym} 2200 -230 0 1 {name=l60 sig_type=std_logic lab=su}
C {lab_pin.sym} 2160 -200 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2200 -170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {a copy of the m1 unit, so it beats the load at every corner once current flows} 2240 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -200 0 0 {name=M13
W=1
L=0.5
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
C {lab_pin.sym} 2460 -230 0 1 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -200 0 0 {name=l65 sig_type=std_logic lab=su}
C {lab_pin.sym} 2460 -170 0 1 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2460 -200 0 1 {name=l67 sig_type=std_logic lab=vss}
T {injects from vbp into vbn while su is high} 2500 -240 0 0 0.25 0.25 {}
T {decoupling} 2600 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -430 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 -370 0 1 {name=l69 sig_type=std_logic lab=vbp}
T {pmos gates ride on vdd} 2730 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -400 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2960 -430 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 -370 0 1 {name=l71 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2700 30 0 1 {name=l73 sig_type=std_logic lab=vss}
C {capa.sym} 2960 0 0 0 {name=cw_vbp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2960 -30 0 1 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 30 0 1 {name=l75 sig_type=std_logic lab=vss}
T {local nets} 2990 -40 0 0 0.25 0.25 {}
C {capa.sym} 3220 0 0 0 {name=cw_vbn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3220 -30 0 1 {name=l76 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 30 0 1 {name=l77 sig_type=std_logic lab=vss}
