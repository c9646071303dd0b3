v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=voutp}
C {ipin.sym} -400 220 0 0 {name=p4 lab=voutn}
C {ipin.sym} -400 260 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 300 0 0 {name=p6 lab=p1b}
C {ipin.sym} -400 340 0 0 {name=p7 lab=p1b_n}
C {ipin.sym} -400 380 0 0 {name=p8 lab=p2b}
C {ipin.sym} -400 420 0 0 {name=p9 lab=p2b_n}
C {ipin.sym} -400 460 0 0 {name=p10 lab=icm}
C {opin.sym} -400 500 0 0 {name=p11 lab=vcmc}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=mcd L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=icm}
C {lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 2 0 {name=l3 sig_type=std_logic lab=icm}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {as mbd in rpge_amp, sets the reset level of vcs} 250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=csp model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 620 230 0 0 {name=l6 sig_type=std_logic lab=voutp}
T {sense cap, sees vcm while the outputs are reset} 650 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=csn model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l7 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1040 230 0 0 {name=l8 sig_type=std_logic lab=voutn}
T {sense cap, sees vcm while the outputs are reset} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 200 0 0 {name=s1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 170 0 0 {name=l9 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1480 230 0 0 {name=l10 sig_type=std_logic lab=icm}
C {lab_pin.sym} 1440 200 2 0 {name=l11 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1480 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {resets vcs to the diode level in phase 1} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 200 0 0 {name=s1d L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l13 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1900 230 0 0 {name=l14 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1860 200 2 0 {name=l15 sig_type=std_logic lab=p1b_n}
C {lab_pin.sym} 1900 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {half-size dummy takes back the charge of s1} 1930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=mcs L=1 W=15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l17 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 2320 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 200 2 0 {name=l19 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 2320 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {three times the icm diode, 30 ua keeps the vcmc pole fast} 2350 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 460 0 0 {name=mcc L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l21 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 220 490 0 0 {name=l22 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 180 460 2 0 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 460 0 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode on vcm holds mcs near the tail level, as mblc does for mbl} 250 500 0 0 0.2 0.2 {}
C {capa.sym} 620 460 0 0 {name=cw_vcs m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 430 0 0 {name=l25 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 620 490 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 1040 460 0 0 {name=cw_vcmc m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 430 0 0 {name=l27 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1040 490 0 0 {name=l28 sig_type=std_logic lab=vss}
