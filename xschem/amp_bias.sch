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
C {lab_pin.sym} 600 460 2 0 {name=l201 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 640 460 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=mxc1 L=0.5 W=2.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l203 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 1060 490 0 0 {name=l204 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1020 460 2 0 {name=l205 sig_type=std_logic lab=vbnc1}
C {lab_pin.sym} 1060 460 0 0 {name=l206 sig_type=std_logic lab=vss}
T {cascode density} 1090 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=myc1 L=1 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l207 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1480 490 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 460 2 0 {name=l209 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 1480 460 0 0 {name=l210 sig_type=std_logic lab=vss}
T {diode near threshold, sets n1 near 0.54 v} 1510 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 460 0 0 {name=msc2 L=1 W=5.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 490 0 0 {name=l211 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 1900 430 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 460 2 0 {name=l213 sig_type=std_logic lab=vbpl}
C {lab_pin.sym} 1900 460 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 460 0 0 {name=mxc2 L=0.5 W=2.29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 430 0 0 {name=l215 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 2320 490 0 0 {name=l216 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 2280 460 2 0 {name=l217 sig_type=std_logic lab=vbnc2}
C {lab_pin.sym} 2320 460 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=myc2 L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l219 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 220 750 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 720 2 0 {name=l221 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 220 720 0 0 {name=l222 sig_type=std_logic lab=vss}
T {diode, holds n2 near 0.68 v at every corner} 250 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=mnci L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l223 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 640 750 0 0 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 720 2 0 {name=l225 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 640 720 0 0 {name=l226 sig_type=std_logic lab=vss}
T {iamp copy feeds the vcmi, vy_ref and n3 replica sources, so none of them waits for vbpl} 670 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=mpci L=1 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l227 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1060 690 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 720 2 0 {name=l229 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1060 720 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {1.1 load units, so every copy below runs 9% under its unit count. this lowers vy_ref and leaves mrc2 4 ua, which gives the loads about 30 mv more at fast_hot and 1.71 v} 1090 760 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 720 0 0 {name=myci L=3.0 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 690 0 0 {name=l239 sig_type=std_logic lab=sci}
C {lab_pin.sym} 2320 750 0 0 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 720 2 0 {name=l241 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2320 720 0 0 {name=l242 sig_type=std_logic lab=vss}
T {triode, tail drain near 0.25 v} 2350 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 980 0 0 {name=mfs L=1 W=76 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l243 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 220 950 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 980 2 0 {name=l245 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 220 980 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {60 ua, about 2 kohm at vy_ref} 250 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 980 0 0 {name=mfp L=0.5 W=13 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 950 0 0 {name=l248 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 600 980 2 0 {name=l249 sig_type=std_logic lab=sci}
C {lab_pin.sym} 640 980 0 0 {name=l250 sig_type=std_logic lab=vy_ref}
T {own well, vsg on the tail replica puts vy_ref mid-window} 670 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=msp2 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 0 {name=l251 sig_type=std_logic lab=vbpc2}
C {lab_pin.sym} 1060 1010 0 0 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 980 2 0 {name=l253 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 1060 980 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 980 0 0 {name=mdc2 L=0.5 W=16.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1240 0 0 {name=mdop L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 0 {name=l283 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1900 1210 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1240 2 0 {name=l285 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 1900 1240 0 0 {name=l286 sig_type=std_logic lab=vdd}
T {one finger of mop at a quarter of its current} 1930 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1240 0 0 {name=mrop L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 0 {name=l287 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 2320 1210 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1240 2 0 {name=l289 sig_type=std_logic lab=vbp_out}
C {lab_pin.sym} 2320 1240 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {one finger of mop feeds mdon, so mon copies the current of mop at the reset level} 2350 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=cvy model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1470 0 0 {name=l291 sig_type=std_logic lab=vy_ref}
C {lab_pin.sym} 200 1530 0 0 {name=l292 sig_type=std_logic lab=vss}
T {decoupling for the vy resets} 230 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1500 0 0 {name=cvcmi model=cap_mim_m3_1 W=31.43 L=31.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l293 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 620 1530 0 0 {name=l294 sig_type=std_logic lab=vss}
T {holds vcmi against the top-plate switch kicks} 650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=mcdo L=0.35 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 0 {name=l295 sig_type=std_logic lab=vbn_out}
C {lab_pin.sym} 1060 1790 0 0 {name=l296 sig_type=std_logic lab=don}
C {lab_pin.sym} 1020 1760 2 0 {name=l297 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1060 1760 0 0 {name=l298 sig_type=std_logic lab=vss}
T {two fingers of moc, so mdon sees the vds of mon} 1090 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1760 0 0 {name=msoc L=1 W=17.13 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 0 {name=l299 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1480 1730 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1760 2 0 {name=l301 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 1480 1760 0 0 {name=l302 sig_type=std_logic lab=vdd}
T {three load units from the iamp copy} 1510 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1760 0 0 {name=mxoc L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1730 0 0 {name=l303 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1900 1790 0 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1760 2 0 {name=l305 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1900 1760 0 0 {name=l306 sig_type=std_logic lab=vss}
T {narrow diode, so the drain of mon sits near vdsat plus 80 mv at every corner} 1930 1800 0 0 0.2 0.2 {}
C {capa.sym} 200 2020 0 0 {name=cw_vbn_casc m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1990 0 0 {name=l311 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 200 2050 0 0 {name=l312 sig_type=std_logic lab=vss}
T {route to the output cascodes} 230 2060 0 0 0.2 0.2 {}
