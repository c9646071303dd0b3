v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=refp}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=refn}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vss}
C {opin.sym} -200 -280 0 0 {name=p4 lab=tap3}
C {opin.sym} -200 -250 0 0 {name=p5 lab=tap5}
C {opin.sym} -200 -220 0 0 {name=p6 lab=tap7}
C {opin.sym} -200 -190 0 0 {name=p7 lab=tap9}
C {opin.sym} -200 -160 0 0 {name=p8 lab=tap11}
C {opin.sym} -200 -130 0 0 {name=p9 lab=tap13}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -400 0 0 {name=R0
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 100 -430 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 -370 0 1 {name=l2 sig_type=std_logic lab=refn}
C {lab_pin.sym} 80 -400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {l 4.2 for about 5 kohm, 10 ua at 0.8 v} 130 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -400 0 0 {name=R1
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 260 -430 0 1 {name=l4 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 -370 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 -400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -400 0 0 {name=R2
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -430 0 1 {name=l7 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 420 -370 0 1 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 -400 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -400 0 0 {name=R3
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 580 -430 0 1 {name=l10 sig_type=std_logic lab=n4}
C {lab_pin.sym} 580 -370 0 1 {name=l11 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 560 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -400 0 0 {name=R4
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 740 -430 0 1 {name=l13 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 740 -370 0 1 {name=l14 sig_type=std_logic lab=n4}
C {lab_pin.sym} 720 -400 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -400 0 0 {name=R5
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 900 -430 0 1 {name=l16 sig_type=std_logic lab=n6}
C {lab_pin.sym} 900 -370 0 1 {name=l17 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 880 -400 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -400 0 0 {name=R6
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1060 -430 0 1 {name=l19 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1060 -370 0 1 {name=l20 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1040 -400 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -400 0 0 {name=R7
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1220 -430 0 1 {name=l22 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1220 -370 0 1 {name=l23 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1200 -400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -200 0 0 {name=R8
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 100 -230 0 1 {name=l25 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 100 -170 0 1 {name=l26 sig_type=std_logic lab=n8}
C {lab_pin.sym} 80 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -200 0 0 {name=R9
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 260 -230 0 1 {name=l28 sig_type=std_logic lab=n10}
C {lab_pin.sym} 260 -170 0 1 {name=l29 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 240 -200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -200 0 0 {name=R10
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 420 -230 0 1 {name=l31 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 420 -170 0 1 {name=l32 sig_type=std_logic lab=n10}
C {lab_pin.sym} 400 -200 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 -200 0 0 {name=R11
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 580 -230 0 1 {name=l34 sig_type=std_logic lab=n12}
C {lab_pin.sym} 580 -170 0 1 {name=l35 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 560 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -200 0 0 {name=R12
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 740 -230 0 1 {name=l37 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 740 -170 0 1 {name=l38 sig_type=std_logic lab=n12}
C {lab_pin.sym} 720 -200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -200 0 0 {name=R13
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 900 -230 0 1 {name=l40 sig_type=std_logic lab=n14}
C {lab_pin.sym} 900 -170 0 1 {name=l41 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 880 -200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 -200 0 0 {name=R14
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1060 -230 0 1 {name=l43 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1060 -170 0 1 {name=l44 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1040 -200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 -200 0 0 {name=R15
L=4.2
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1220 -230 0 1 {name=l46 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1220 -170 0 1 {name=l47 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1200 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 50 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 20 0 1 {name=l49 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 100 80 0 1 {name=l50 sig_type=std_logic lab=vss}
T {soaks comparator kickback, 1 pf, tau 15 ns} 130 10 0 0 0.25 0.25 {}
C {capa.sym} 100 250 0 0 {name=cw_tap3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 220 0 1 {name=l51 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 100 280 0 1 {name=l52 sig_type=std_logic lab=vss}
T {tap runs past six comparators} 130 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 50 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 20 0 1 {name=l53 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 260 80 0 1 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 260 250 0 0 {name=cw_tap5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 220 0 1 {name=l55 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 260 280 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 50 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l57 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 420 80 0 1 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 420 250 0 0 {name=cw_tap7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 220 0 1 {name=l59 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 420 280 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 50 0 0 {name=C9 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 20 0 1 {name=l61 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 580 80 0 1 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 580 250 0 0 {name=cw_tap9 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 220 0 1 {name=l63 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 580 280 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 50 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 20 0 1 {name=l65 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 740 80 0 1 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 740 250 0 0 {name=cw_tap11 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 740 220 0 1 {name=l67 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 740 280 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 50 0 0 {name=C13 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 20 0 1 {name=l69 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 900 80 0 1 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 900 250 0 0 {name=cw_tap13 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 220 0 1 {name=l71 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 900 280 0 1 {name=l72 sig_type=std_logic lab=vss}
