v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=clk_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M1
W=20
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
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=M2
W=30
L=0.35
nf=3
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
C {lab_pin.sym} 20 -450 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -510 0 1 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 -480 0 0 {name=l7 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 -480 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {424 ohm worst at slow_cold, 0.5 ns with the
1 pF array. vref is fixed, so its ron adds a
linear delay only. 20/30 balances the channel
and overlap charge at vcmi. the sampling edge still
moves the input common mode by -7 to +11 mV over the
corners, about -37 mV per volt of supply.
no dummies, they would add junction cap to vx} 110 -500 0 0 0.2 0.2 {}
C {capa.sym} 600 -600 0 0 {name=cw_x m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -630 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 -570 0 0 {name=l10 sig_type=std_logic lab=vss}
T {wire across the array} 630 -560 0 0 0.2 0.2 {}
