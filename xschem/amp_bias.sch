v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=iamp}
C {iopin.sym} -400 220 0 0 {name=p4 lab=vcmc}
C {opin.sym} -400 260 0 0 {name=p5 lab=vbpl}
C {opin.sym} -400 300 0 0 {name=p6 lab=vbnc1}
C {opin.sym} -400 340 0 0 {name=p7 lab=vbnc2}
C {opin.sym} -400 380 0 0 {name=p8 lab=vbpc1}
C {opin.sym} -400 420 0 0 {name=p9 lab=vbpc2}
C {opin.sym} -400 460 0 0 {name=p10 lab=vy_ref}
C {opin.sym} -400 500 0 0 {name=p11 lab=vbp_out}
C {opin.sym} -400 540 0 0 {name=p12 lab=vbn_out}
C {opin.sym} -400 580 0 0 {name=p13 lab=vcmi}
C {opin.sym} -400 620 0 0 {name=p14 lab=vbn_casc}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=mbd L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l171 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 220 230 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 200 2 0 {name=l173 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 220 200 0 0 {name=l174 sig_type=std_logic lab=vss}
T {iamp diode, 10 ua} 250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=mbl L=1 W=7.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l175 sig_type=std_logic lab=bl}
C {lab_pin.sym} 640 230 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 200 2 0 {name=l177 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 640 200 0 0 {name=l178 sig_type=std_logic lab=vss}
T {1/14 of mtail, same finger, so the loads track the tail} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=mblc L=0.5 W=5.14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l179 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1060 230 0 0 {name=l180 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1020 200 2 0 {name=l181 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1060 200 0 0 {name=l182 sig_type=std_logic lab=vss}
T {input density, holds mbl at the tail level} 1090 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 200 0 0 {name=mpld L=1 W=17.13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l183 sig_type=std_logic lab=rl4}
C {lab_pin.sym} 1480 170 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 200 2 0 {name=l185 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1480 200 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {three load units, 1/21 of a side each} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=mxld L=0.5 W=8.57 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 230 0 0 {name=l187 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1900 170 0 0 {name=l188 sig_type=std_logic lab=rl4}
C {lab_pin.sym} 1860 200 2 0 {name=l189 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 1900 200 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {gate on the cascode drain, so mpld sees the vsd of mpl} 1930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=mcmd L=1 W=34.26 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 230 0 0 {name=l191 sig_type=std_logic lab=cm4}
C {lab_pin.sym} 2320 170 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 200 2 0 {name=l193 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 2320 200 0 0 {name=l194 sig_type=std_logic lab=vdd}
T {six load units for the 30 ua of mcs} 2350 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=mcmx L=0.5 W=17.14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l195 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 220 430 0 0 {name=l196 sig_type=std_logic lab=cm4}
C {lab_pin.sym} 180 460 2 0 {name=l197 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 220 460 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {same cascode trick as mpld} 250 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 460 0 0 {name=msc1 L=1 W=5.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l199 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 640 430 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 460 2 0 {name=l201 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 640 460 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=mxc1 L=0.5 W=2.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l203 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 1060 490 0 0 {name=l204 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1020 460 2 0 {name=l205 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 1060 460 0 0 {name=l206 sig_type=std_logic lab=vss}
T {cascode density} 1090 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 460 0 0 {name=rsc1 L=71 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 430 0 0 {name=l207 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1460 490 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 460 2 0 {name=l209 sig_type=std_logic lab=vss}
T {same resistor as rci, so n1 tracks the tail and input vdsat} 1510 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 460 0 0 {name=msc2 L=1 W=5.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l211 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1900 430 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 460 2 0 {name=l213 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1900 460 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 460 0 0 {name=mxc2 L=0.5 W=2.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 430 0 0 {name=l215 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 2320 490 0 0 {name=l216 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 2280 460 2 0 {name=l217 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 2320 460 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 720 0 0 {name=rsc2 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 690 0 0 {name=l219 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 200 750 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 720 2 0 {name=l221 sig_type=std_logic lab=vss}
T {n2 tracks n1 the same way} 250 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=mnci L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l223 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 640 750 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 720 2 0 {name=l225 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 640 720 0 0 {name=l226 sig_type=std_logic lab=vss}
T {iamp copy feeds the vcmi, vy_ref, n3 replica and cascode gate sources, so none of them waits for vbpl} 670 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=mpci L=1 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l227 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1060 690 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 720 2 0 {name=l229 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1060 720 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {1.1 load units, so every copy below runs 9% under its unit count and mrc2 keeps 4 ua} 1090 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 720 0 0 {name=msci L=1 W=17.13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l231 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1480 690 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 720 2 0 {name=l233 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1480 720 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {13.6 ua, stiffer against the top-plate charge} 1510 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 720 0 0 {name=mxci L=0.5 W=5.14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 690 0 0 {name=l235 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1900 750 0 0 {name=l236 sig_type=std_logic lab=sci}
C {lab_pin.sym} 1860 720 2 0 {name=l237 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1900 720 0 0 {name=l238 sig_type=std_logic lab=vss}
T {input pair replica} 1930 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 720 0 0 {name=rci L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 690 0 0 {name=l239 sig_type=std_logic lab=sci}
C {lab_pin.sym} 2300 750 0 0 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 720 2 0 {name=l241 sig_type=std_logic lab=vss}
T {same resistor as the bias_gen core, so sci tracks the tail vdsat instead of rising twice as fast when hot} 2350 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=msp2 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 0 {name=l251 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1060 1010 0 0 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 980 2 0 {name=l253 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1060 980 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 980 0 0 {name=mdc2 L=0.5 W=20.625 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 0 {name=l255 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1480 950 0 0 {name=l256 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 1440 980 2 0 {name=l257 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1480 980 0 0 {name=l258 sig_type=std_logic lab=vy_ref}
T {own well and weak inversion, so vbpc2 sits about a threshold below vy_ref and n3 stays vdsat plus margin above vy} 1510 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 980 0 0 {name=mrs L=1 W=11.42 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1010 0 0 {name=l259 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1900 950 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 980 2 0 {name=l261 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1900 980 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 980 0 0 {name=mrc2 L=0.5 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 0 {name=l263 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 2320 950 0 0 {name=l264 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 2280 980 2 0 {name=l265 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 2320 980 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {mpc2 density with its drain on vy_ref, so rn3 copies n3} 2350 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=msp1 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 0 {name=l267 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 220 1270 0 0 {name=l268 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1240 2 0 {name=l269 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 220 1240 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1240 0 0 {name=mdc1 L=0.5 W=50 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l271 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 1210 0 0 {name=l272 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 600 1240 2 0 {name=l273 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 640 1240 0 0 {name=l274 sig_type=std_logic lab=rn3}
T {own well and weak inversion, holds n4 vdsat plus margin above n3} 670 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=mdon L=0.35 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 0 {name=l275 sig_type=std_logic lab=don}
C {lab_pin.sym} 1060 1270 0 0 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1240 2 0 {name=l277 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1060 1240 0 0 {name=l278 sig_type=std_logic lab=vss}
T {one finger of mon at a quarter of its current} 1090 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1240 0 0 {name=msop L=1 W=22.5 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1210 0 0 {name=l279 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1480 1270 0 0 {name=l280 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1240 2 0 {name=l281 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1480 1240 0 0 {name=l282 sig_type=std_logic lab=vss}
T {nine iamp units, 45 ua, so mop carries about 200 ua at typical} 1510 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1240 0 0 {name=mdop L=0.5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 0 {name=l283 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1900 1210 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1240 2 0 {name=l285 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1900 1240 0 0 {name=l286 sig_type=std_logic lab=vdd}
T {two fingers of mop at a quarter of its current} 1930 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1240 0 0 {name=mrop L=0.5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 0 {name=l287 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 2320 1210 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1240 2 0 {name=l289 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 2320 1240 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {two fingers of mop feed mdon, so mon copies the current of mop at the reset level} 2350 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=cvy model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l291 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 200 1530 0 0 {name=l292 sig_type=std_logic lab=vss}
T {decoupling for the vy resets} 230 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1500 0 0 {name=cvcmi model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l293 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 1530 0 0 {name=l294 sig_type=std_logic lab=vss}
T {holds vcmi against the top-plate switch kicks} 650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1760 0 0 {name=mia L=1 W=11.42 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l301 sig_type=std_logic lab=ca}
C {lab_pin.sym} 220 1730 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1760 2 0 {name=l303 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 220 1760 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {two ncp units} 250 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1760 0 0 {name=mfa L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1730 0 0 {name=l306 sig_type=std_logic lab=ca}
C {lab_pin.sym} 600 1760 2 0 {name=l307 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 640 1760 0 0 {name=l308 sig_type=std_logic lab=ca}
T {own well, a ninth of the mpl density, so ca sits near the saturation edge of mpl} 670 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1760 0 0 {name=mcb L=0.5 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l309 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 1730 0 0 {name=l310 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1020 1760 2 0 {name=l311 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 1760 0 0 {name=l312 sig_type=std_logic lab=vdd}
T {mpc1 density} 1090 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1760 0 0 {name=msb L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 0 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1730 0 0 {name=l314 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1440 1760 2 0 {name=l315 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1480 1760 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1760 0 0 {name=mic L=1 W=11.42 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1790 0 0 {name=l317 sig_type=std_logic lab=cc}
C {lab_pin.sym} 1900 1730 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1760 2 0 {name=l319 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1900 1760 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1760 0 0 {name=mfc L=0.5 W=50 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1790 0 0 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1730 0 0 {name=l322 sig_type=std_logic lab=cc}
C {lab_pin.sym} 2280 1760 2 0 {name=l323 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2320 1760 0 0 {name=l324 sig_type=std_logic lab=cc}
T {copy of mdc1} 2350 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=mcd L=0.5 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l325 sig_type=std_logic lab=cd}
C {lab_pin.sym} 220 1990 0 0 {name=l326 sig_type=std_logic lab=cc}
C {lab_pin.sym} 180 2020 2 0 {name=l327 sig_type=std_logic lab=cd}
C {lab_pin.sym} 220 2020 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {copy of mrc2} 250 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2020 0 0 {name=msd L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 0 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1990 0 0 {name=l330 sig_type=std_logic lab=cd}
C {lab_pin.sym} 600 2020 2 0 {name=l331 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 640 2020 0 0 {name=l332 sig_type=std_logic lab=vss}
T {4 ua, as mrc2} 670 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2020 0 0 {name=mie L=1 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l333 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 1060 1990 0 0 {name=l334 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2020 2 0 {name=l335 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1060 2020 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2020 0 0 {name=mfe L=0.5 W=20.625 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 0 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1990 0 0 {name=l338 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 1440 2020 2 0 {name=l339 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1480 2020 0 0 {name=l340 sig_type=std_logic lab=vceil}
T {copy of mdc2. the chain from vbpl takes off what the cascode diodes put between vy and n4, so vceil is the highest vy that leaves mpl saturated} 1510 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2020 0 0 {name=mfl L=0.5 W=72 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2050 0 0 {name=l341 sig_type=std_logic lab=vfloor}
C {lab_pin.sym} 1900 1990 0 0 {name=l342 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 2020 2 0 {name=l343 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1900 2020 0 0 {name=l344 sig_type=std_logic lab=vss}
T {weak inversion at a thirtieth of the mnc2 density, so vfloor is n2 plus about the vdsat of mnc2 and rises with it when hot} 1930 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2020 0 0 {name=msf L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2050 0 0 {name=l345 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1990 0 0 {name=l346 sig_type=std_logic lab=vfloor}
C {lab_pin.sym} 2280 2020 2 0 {name=l347 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 2320 2020 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 2280 0 0 {name=rmc L=246 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2250 0 0 {name=l349 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 200 2310 0 0 {name=l350 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 180 2280 2 0 {name=l351 sig_type=std_logic lab=vss}
T {equal halves, about 1 ua} 230 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 2280 0 0 {name=rmf L=246 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 2250 0 0 {name=l352 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 620 2310 0 0 {name=l353 sig_type=std_logic lab=vfloor}
C {lab_pin.sym} 600 2280 2 0 {name=l354 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2280 0 0 {name=mbt L=1 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2250 0 0 {name=l356 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1020 2280 2 0 {name=l357 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1060 2280 0 0 {name=l358 sig_type=std_logic lab=vss}
T {40 ua} 1090 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2280 0 0 {name=mbp L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2310 0 0 {name=l359 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1480 2250 0 0 {name=l360 sig_type=std_logic lab=bm}
C {lab_pin.sym} 1440 2280 2 0 {name=l361 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1480 2280 0 0 {name=l362 sig_type=std_logic lab=vss}
T {unity-gain buffer. it sinks the mrc2 current and the stage-1 imbalance through the vy resets} 1510 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2280 0 0 {name=mbn L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2310 0 0 {name=l363 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1900 2250 0 0 {name=l364 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 1860 2280 2 0 {name=l365 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 1900 2280 0 0 {name=l366 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 2280 0 0 {name=mbm L=1 W=11.42 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 2310 0 0 {name=l367 sig_type=std_logic lab=bm}
C {lab_pin.sym} 2320 2250 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2280 2 0 {name=l369 sig_type=std_logic lab=bm}
C {lab_pin.sym} 2320 2280 0 0 {name=l370 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2540 0 0 {name=mbo L=1 W=11.42 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l371 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 220 2510 0 0 {name=l372 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2540 2 0 {name=l373 sig_type=std_logic lab=bm}
C {lab_pin.sym} 220 2540 0 0 {name=l374 sig_type=std_logic lab=vdd}
C {capa.sym} 620 2540 0 0 {name=cw_vbpl m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 2510 0 0 {name=l375 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 620 2570 0 0 {name=l376 sig_type=std_logic lab=vss}
T {bias nets to the core, about 150 um of metal 2 each} 650 2580 0 0 0.2 0.2 {}
C {capa.sym} 1040 2540 0 0 {name=cw_vcmc m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2510 0 0 {name=l377 sig_type=std_logic lab=vcmc}
C {lab_pin.sym} 1040 2570 0 0 {name=l378 sig_type=std_logic lab=vss}
C {capa.sym} 1460 2540 0 0 {name=cw_vbnc1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 2510 0 0 {name=l379 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 1460 2570 0 0 {name=l380 sig_type=std_logic lab=vss}
C {capa.sym} 1880 2540 0 0 {name=cw_vbnc2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 2510 0 0 {name=l381 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1880 2570 0 0 {name=l382 sig_type=std_logic lab=vss}
C {capa.sym} 2300 2540 0 0 {name=cw_vbpc1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 2510 0 0 {name=l383 sig_type=std_logic lab=vbpc1}
C {lab_pin.sym} 2300 2570 0 0 {name=l384 sig_type=std_logic lab=vss}
C {capa.sym} 200 2800 0 0 {name=cw_vbpc2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2770 0 0 {name=l385 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 200 2830 0 0 {name=l386 sig_type=std_logic lab=vss}
C {capa.sym} 620 2800 0 0 {name=cw_vy_ref m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 2770 0 0 {name=l387 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 620 2830 0 0 {name=l388 sig_type=std_logic lab=vss}
C {capa.sym} 1040 2800 0 0 {name=cw_vbp_out m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2770 0 0 {name=l389 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1040 2830 0 0 {name=l390 sig_type=std_logic lab=vss}
C {capa.sym} 1460 2800 0 0 {name=cw_vbn_out m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 2770 0 0 {name=l391 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1460 2830 0 0 {name=l392 sig_type=std_logic lab=vss}
C {capa.sym} 1880 2800 0 0 {name=cw_vcmi m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1880 2770 0 0 {name=l393 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1880 2830 0 0 {name=l394 sig_type=std_logic lab=vss}
C {capa.sym} 2300 2800 0 0 {name=cw_vmid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 2770 0 0 {name=l395 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2300 2830 0 0 {name=l396 sig_type=std_logic lab=vss}
T {local nets} 2330 2840 0 0 0.2 0.2 {}
C {capa.sym} 200 3060 0 0 {name=cw_vceil m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 3030 0 0 {name=l397 sig_type=std_logic lab=vceil}
C {lab_pin.sym} 200 3090 0 0 {name=l398 sig_type=std_logic lab=vss}
C {capa.sym} 620 3060 0 0 {name=cw_vfloor m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 3030 0 0 {name=l399 sig_type=std_logic lab=vfloor}
C {lab_pin.sym} 620 3090 0 0 {name=l400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3320 0 0 {name=mcdo L=0.35 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3290 0 0 {name=l601 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1060 3350 0 0 {name=l602 sig_type=std_logic lab=don}
C {lab_pin.sym} 1020 3320 2 0 {name=l603 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1060 3320 0 0 {name=l604 sig_type=std_logic lab=vss}
T {two fingers of moc, so mdon sees the vds of mon} 1090 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3320 0 0 {name=msoc L=1 W=17.13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 3350 0 0 {name=l605 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1480 3290 0 0 {name=l606 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 3320 2 0 {name=l607 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1480 3320 0 0 {name=l608 sig_type=std_logic lab=vdd}
T {three load units from the iamp copy} 1510 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3320 0 0 {name=mxoc L=0.5 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3290 0 0 {name=l609 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1900 3350 0 0 {name=l610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 3320 2 0 {name=l611 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1900 3320 0 0 {name=l612 sig_type=std_logic lab=vss}
T {narrow diode, width set by a sweep so that mon and moc keep 40 mv or more at every corner and crossing} 1930 3360 0 0 0.2 0.2 {}
C {capa.sym} 200 3580 0 0 {name=cw_vbn_casc m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 3550 0 0 {name=l613 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 200 3610 0 0 {name=l614 sig_type=std_logic lab=vss}
T {route to the output cascodes} 230 3620 0 0 0.2 0.2 {}
