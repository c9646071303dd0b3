v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=vinp}
C {ipin.sym} -300 -510 0 0 {name=p4 lab=vinn}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=taph}
C {ipin.sym} -300 -450 0 0 {name=p6 lab=tapl}
C {ipin.sym} -300 -420 0 0 {name=p7 lab=clk}
C {opin.sym} -300 -390 0 0 {name=p8 lab=q}
C {opin.sym} -300 -360 0 0 {name=p9 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=M1
W=6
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
C {lab_pin.sym} 120 -90 0 1 {name=l1 sig_type=std_logic lab=dl}
C {lab_pin.sym} 80 -60 0 0 {name=l2 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=ta}
C {lab_pin.sym} 120 -60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {6/1: 6 um2 a device for 6 mv sigma at the outer threshold, lvt matched worse} 160 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -60 0 0 {name=M2
W=6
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
C {lab_pin.sym} 380 -90 0 1 {name=l5 sig_type=std_logic lab=dr}
C {lab_pin.sym} 340 -60 0 0 {name=l6 sig_type=std_logic lab=taph}
C {lab_pin.sym} 380 -30 0 1 {name=l7 sig_type=std_logic lab=ta}
C {lab_pin.sym} 380 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 0 {name=M3
W=6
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
C {lab_pin.sym} 640 -90 0 1 {name=l9 sig_type=std_logic lab=dl}
C {lab_pin.sym} 600 -60 0 0 {name=l10 sig_type=std_logic lab=tapl}
C {lab_pin.sym} 640 -30 0 1 {name=l11 sig_type=std_logic lab=tb}
C {lab_pin.sym} 640 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 -60 0 0 {name=M4
W=6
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
C {lab_pin.sym} 900 -90 0 1 {name=l13 sig_type=std_logic lab=dr}
C {lab_pin.sym} 860 -60 0 0 {name=l14 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 900 -30 0 1 {name=l15 sig_type=std_logic lab=tb}
C {lab_pin.sym} 900 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=M5
W=3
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
C {lab_pin.sym} 120 90 0 1 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 120 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 150 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {3/0.5 tail a pair, limited so the pairs integrate before the latch fires, and the 1.15 v pair cannot starve the 0.65 v pair} 160 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 120 0 0 {name=M6
W=3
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
C {lab_pin.sym} 640 90 0 1 {name=l21 sig_type=std_logic lab=tb}
C {lab_pin.sym} 600 120 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=M7
W=1
L=0.3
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
C {lab_pin.sym} 120 -270 0 1 {name=l25 sig_type=std_logic lab=outl}
C {lab_pin.sym} 80 -240 0 0 {name=l26 sig_type=std_logic lab=outr}
C {lab_pin.sym} 120 -210 0 1 {name=l27 sig_type=std_logic lab=dl}
C {lab_pin.sym} 120 -240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {latch, l 0.3 to trim its share of the offset} 160 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -240 0 0 {name=M8
W=1
L=0.3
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
C {lab_pin.sym} 380 -270 0 1 {name=l29 sig_type=std_logic lab=outr}
C {lab_pin.sym} 340 -240 0 0 {name=l30 sig_type=std_logic lab=outl}
C {lab_pin.sym} 380 -210 0 1 {name=l31 sig_type=std_logic lab=dr}
C {lab_pin.sym} 380 -240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=M9
W=2
L=0.3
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
C {lab_pin.sym} 120 -450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -420 0 0 {name=l34 sig_type=std_logic lab=outr}
C {lab_pin.sym} 120 -390 0 1 {name=l35 sig_type=std_logic lab=outl}
C {lab_pin.sym} 120 -420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -420 0 0 {name=M10
W=2
L=0.3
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
C {lab_pin.sym} 380 -450 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -420 0 0 {name=l38 sig_type=std_logic lab=outl}
C {lab_pin.sym} 380 -390 0 1 {name=l39 sig_type=std_logic lab=outr}
C {lab_pin.sym} 380 -420 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -420 0 0 {name=M11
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
C {lab_pin.sym} 640 -450 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -420 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -390 0 1 {name=l43 sig_type=std_logic lab=outl}
C {lab_pin.sym} 640 -420 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {precharge while clk is low} 680 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -420 0 0 {name=M12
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
C {lab_pin.sym} 900 -450 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -420 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 -390 0 1 {name=l47 sig_type=std_logic lab=outr}
C {lab_pin.sym} 900 -420 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -240 0 0 {name=M13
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 640 -270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -240 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -210 0 1 {name=l51 sig_type=std_logic lab=dl}
C {lab_pin.sym} 640 -240 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -240 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -240 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 -210 0 1 {name=l55 sig_type=std_logic lab=dr}
C {lab_pin.sym} 900 -240 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -420 0 0 {name=M23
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
C {lab_pin.sym} 1160 -450 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -420 0 0 {name=l58 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1160 -390 0 1 {name=l59 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1160 -420 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {equal inverter loads, so the held state cannot bias the next decision} 1200 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -240 0 0 {name=M24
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
C {lab_pin.sym} 1160 -270 0 1 {name=l61 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1120 -240 0 0 {name=l62 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1160 -210 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -240 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -60 0 0 {name=M25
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
C {lab_pin.sym} 1160 -90 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -60 0 0 {name=l66 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1160 -30 0 1 {name=l67 sig_type=std_logic lab=br}
C {lab_pin.sym} 1160 -60 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 120 0 0 {name=M26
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
C {lab_pin.sym} 1160 90 0 1 {name=l69 sig_type=std_logic lab=br}
C {lab_pin.sym} 1120 120 0 0 {name=l70 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1160 150 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 120 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -420 0 0 {name=M27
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
C {lab_pin.sym} 2460 -450 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -420 0 0 {name=l74 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2460 -390 0 1 {name=l75 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2460 -420 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -240 0 0 {name=M28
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
C {lab_pin.sym} 2460 -270 0 1 {name=l77 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2420 -240 0 0 {name=l78 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2460 -210 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 -240 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -60 0 0 {name=M29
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
C {lab_pin.sym} 2460 -90 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -60 0 0 {name=l82 sig_type=std_logic lab=br}
C {lab_pin.sym} 2460 -30 0 1 {name=l83 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2460 -60 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 120 0 0 {name=M30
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
C {lab_pin.sym} 2460 90 0 1 {name=l85 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2420 120 0 0 {name=l86 sig_type=std_logic lab=br}
C {lab_pin.sym} 2460 150 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 120 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -420 0 0 {name=M15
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
C {lab_pin.sym} 1420 -450 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -420 0 0 {name=l90 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 -390 0 1 {name=l91 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 -420 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {nand sr latch holds q while clk is low} 1460 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -420 0 0 {name=M16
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
C {lab_pin.sym} 1680 -450 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 -420 0 0 {name=l94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1680 -390 0 1 {name=l95 sig_type=std_logic lab=q}
C {lab_pin.sym} 1680 -420 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -240 0 0 {name=M17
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
C {lab_pin.sym} 1420 -270 0 1 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 -240 0 0 {name=l98 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 -210 0 1 {name=l99 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1420 -240 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=M18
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
C {lab_pin.sym} 1420 -90 0 1 {name=l101 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1380 -60 0 0 {name=l102 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 -30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -60 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -420 0 0 {name=M19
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
C {lab_pin.sym} 1940 -450 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -420 0 0 {name=l106 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1940 -390 0 1 {name=l107 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1940 -420 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -420 0 0 {name=M20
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
C {lab_pin.sym} 2200 -450 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 -420 0 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 2200 -390 0 1 {name=l111 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2200 -420 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -240 0 0 {name=M21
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
C {lab_pin.sym} 1940 -270 0 1 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1900 -240 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 1940 -210 0 1 {name=l115 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1940 -240 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -60 0 0 {name=M22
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
C {lab_pin.sym} 1940 -90 0 1 {name=l117 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1900 -60 0 0 {name=l118 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1940 -30 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -60 0 1 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1140 120 0 0 {name=cw_outl m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1140 90 0 1 {name=l121 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1140 150 0 1 {name=l122 sig_type=std_logic lab=vss}
T {short local nets} 1170 80 0 0 0.25 0.25 {}
C {capa.sym} 1400 120 0 0 {name=cw_outr m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 90 0 1 {name=l123 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1400 150 0 1 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 1660 120 0 0 {name=cw_q m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1660 90 0 1 {name=l125 sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 150 0 1 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 1920 120 0 0 {name=cw_qb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 90 0 1 {name=l127 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1920 150 0 1 {name=l128 sig_type=std_logic lab=vss}
