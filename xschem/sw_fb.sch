v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vout}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=b}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=p1}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=p1_n}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=p2}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=p2_n}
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
T {same as the dac input gate, so every
sampling path sees one delay} 110 -500 0 0 0.2 0.2 {}
T {feedback gate} 500 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=M3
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
C {lab_pin.sym} 620 -630 0 1 {name=l9 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 -570 0 1 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 -600 0 0 {name=l11 sig_type=std_logic lab=p2}
C {lab_pin.sym} 620 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -480 0 0 {name=M4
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
C {lab_pin.sym} 620 -450 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -510 0 1 {name=l14 sig_type=std_logic lab=vout}
C {lab_pin.sym} 580 -480 0 0 {name=l15 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} 620 -480 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {303 ohm worst at slow_cold. the pole with
cf and c2 (0.3 pF) is near 1.7 GHz,
40 times the 40 MHz crossover} 710 -500 0 0 0.2 0.2 {}
C {capa.sym} 1100 -600 0 0 {name=cw_b m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -630 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 1100 -570 0 0 {name=l18 sig_type=std_logic lab=vss}
T {bottom plate wire} 1130 -560 0 0 0.2 0.2 {}
