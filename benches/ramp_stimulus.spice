* staircase ramp, one level a conversion: two levels in code 0 and two in code +1
* conversion 0 settles the loops from the highest level; the including deck sets {period}
.param cycles=4 hold={period-52.2e-9}
.include clocks.spice

vinp_src inp_src 0 pwl(0 1.025 {50e-9} 1.025 {51e-9} 0.875 {period+50e-9} 0.875 {period+51e-9} 0.925
+ {2*period+50e-9} 0.925 {2*period+51e-9} 0.975 {3*period+50e-9} 0.975 {3*period+51e-9} 1.025)
rinp inp_src vinp 50
vinn_src inn_src 0 pwl(0 0.775 {50e-9} 0.775 {51e-9} 0.925 {period+50e-9} 0.925 {period+51e-9} 0.875
+ {2*period+50e-9} 0.875 {2*period+51e-9} 0.825 {3*period+50e-9} 0.825 {3*period+51e-9} 0.775)
rinn inn_src vinn 50

* trim pins from the code
.param code=16
.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)' bit3='floor(code/8) - 2*floor(code/16)'
.param bit4='floor(code/16) - 2*floor(code/32)'
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}
vtrim3 trim3 0 {vdd*bit3}
vtrim4 trim4 0 {vdd*bit4}

xdut vdd 0 vinp vinn voutp voutn refp refn vcm p1 p1e p2 trim0 trim1 trim2 trim3 trim4
+ t0 t1 t2 t3 t4 t5 pelmdac
