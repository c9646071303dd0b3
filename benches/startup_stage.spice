.subckt startup_stage vdd ramp=1u start=0

* references and common mode rise with the supply, from start times their final value
vrefp refp_src 0 pwl(0 {start*1.3} {ramp} 1.3)
rrefp refp_src refp 10
crefp refp 0 2n
vrefn refn_src 0 pwl(0 {start*0.5} {ramp} 0.5)
rrefn refn_src refn 10
crefn refn 0 2n
vvcm vcm_src 0 pwl(0 {start*0.9} {ramp} 0.9)
rvcm vcm_src vcm 10
cvcm vcm 0 2n

* quiet input at mid-scale through 50 ohm
vin in_src 0 pwl(0 {start*0.9} {ramp} 0.9)
rinp in_src vinp 50
rinn in_src vinn 50

* clocks held in phase 1 by drivers on the same supply
rp1 vdd p1 100
rp1e vdd p1e 100
rp2 0 p2 100

* trim code 16
rt4 vdd trim4 100
rt0 0 trim0 100
rt1 0 trim1 100
rt2 0 trim2 100
rt3 0 trim3 100

* next stage, 0.5 pF a side, reset to vcm in phase 1
rq1 vdd q1 100
rq1n 0 q1_n 100
rq2 0 q2 100
rq2n vdd q2_n 100
xnextp vdd 0 vcm voutp nextp q1 q1_n q2 q2_n sw_fb
xnextn vdd 0 vcm voutn nextn q1 q1_n q2 q2_n sw_fb
xcnextp nextp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcnextn nextn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

xdut vdd 0 vinp vinn voutp voutn refp refn vcm p1 p1e p2 trim0 trim1 trim2 trim3 trim4
+ t0 t1 t2 t3 t4 t5 pelmdac
.ends startup_stage
