* staircase ramp, one level a conversion: two levels in code 0 and two in code +1
* conversion 0 settles the loops from the highest level; the including deck sets {period}
* conversions 5 to 25 hold the chord levels, one code region at a time: a level for two
* conversions, then the next (-0.7 to -0.8, -0.45 to -0.35, -0.25 to -0.15, -0.05 to 0.05, 0.15 to 0.25,
* 0.35 to 0.45, 0.7 to 0.8), so both conversions of a chord follow the same level
* conversions 26 and 27 repeat conversions 14 and 15, and a deck that runs them all raises {cycles} to 27
* every conversion a chord reads, the last included, has a level point 50 ns into its amplify phase,
* because a last conversion without one read vx up to 0.5 uV off the same input earlier in the run
* the level of conversion 5 arrives 1 ns into its own phase 1, so a five-conversion run sees the staircase alone
.param cycles=4 hold={period-52.2e-9}
.include clocks.spice

vinp_src inp_src 0 pwl(0 1.025 {50e-9} 1.025 {51e-9} 0.875 {period+50e-9} 0.875 {period+51e-9} 0.925
+ {2*period+50e-9} 0.925 {2*period+51e-9} 0.975 {3*period+50e-9} 0.975 {3*period+51e-9} 1.025
+ {5*period+1e-9} 1.025 {5*period+2e-9} 0.55 {5*period+50e-9} 0.55 {5*period+51e-9} 0.55
+ {6*period+50e-9} 0.55 {6*period+51e-9} 0.5 {7*period+50e-9} 0.5 {7*period+51e-9} 0.675
+ {8*period+50e-9} 0.675 {8*period+51e-9} 0.675 {9*period+50e-9} 0.675 {9*period+51e-9} 0.725
+ {10*period+50e-9} 0.725 {10*period+51e-9} 0.775 {11*period+50e-9} 0.775 {11*period+51e-9} 0.775
+ {12*period+50e-9} 0.775 {12*period+51e-9} 0.825 {13*period+50e-9} 0.825 {13*period+51e-9} 0.875
+ {14*period+50e-9} 0.875 {14*period+51e-9} 0.875 {15*period+50e-9} 0.875 {15*period+51e-9} 0.925
+ {16*period+50e-9} 0.925 {16*period+51e-9} 0.975 {17*period+50e-9} 0.975 {17*period+51e-9} 0.975
+ {18*period+50e-9} 0.975 {18*period+51e-9} 1.025 {19*period+50e-9} 1.025 {19*period+51e-9} 1.075
+ {20*period+50e-9} 1.075 {20*period+51e-9} 1.075 {21*period+50e-9} 1.075 {21*period+51e-9} 1.125
+ {22*period+50e-9} 1.125 {22*period+51e-9} 1.25 {23*period+50e-9} 1.25 {23*period+51e-9} 1.25
+ {24*period+50e-9} 1.25 {24*period+51e-9} 1.3 {25*period+50e-9} 1.3 {25*period+51e-9} 0.875
+ {26*period+50e-9} 0.875 {26*period+51e-9} 0.875 {27*period+50e-9} 0.875 {27*period+51e-9} 0.925)
rinp inp_src vinp 50
vinn_src inn_src 0 pwl(0 0.775 {50e-9} 0.775 {51e-9} 0.925 {period+50e-9} 0.925 {period+51e-9} 0.875
+ {2*period+50e-9} 0.875 {2*period+51e-9} 0.825 {3*period+50e-9} 0.825 {3*period+51e-9} 0.775
+ {5*period+1e-9} 0.775 {5*period+2e-9} 1.25 {5*period+50e-9} 1.25 {5*period+51e-9} 1.25
+ {6*period+50e-9} 1.25 {6*period+51e-9} 1.3 {7*period+50e-9} 1.3 {7*period+51e-9} 1.125
+ {8*period+50e-9} 1.125 {8*period+51e-9} 1.125 {9*period+50e-9} 1.125 {9*period+51e-9} 1.075
+ {10*period+50e-9} 1.075 {10*period+51e-9} 1.025 {11*period+50e-9} 1.025 {11*period+51e-9} 1.025
+ {12*period+50e-9} 1.025 {12*period+51e-9} 0.975 {13*period+50e-9} 0.975 {13*period+51e-9} 0.925
+ {14*period+50e-9} 0.925 {14*period+51e-9} 0.925 {15*period+50e-9} 0.925 {15*period+51e-9} 0.875
+ {16*period+50e-9} 0.875 {16*period+51e-9} 0.825 {17*period+50e-9} 0.825 {17*period+51e-9} 0.825
+ {18*period+50e-9} 0.825 {18*period+51e-9} 0.775 {19*period+50e-9} 0.775 {19*period+51e-9} 0.725
+ {20*period+50e-9} 0.725 {20*period+51e-9} 0.725 {21*period+50e-9} 0.725 {21*period+51e-9} 0.675
+ {22*period+50e-9} 0.675 {22*period+51e-9} 0.55 {23*period+50e-9} 0.55 {23*period+51e-9} 0.55
+ {24*period+50e-9} 0.55 {24*period+51e-9} 0.5 {25*period+50e-9} 0.5 {25*period+51e-9} 0.925
+ {26*period+50e-9} 0.925 {26*period+51e-9} 0.925 {27*period+50e-9} 0.925 {27*period+51e-9} 0.875)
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
