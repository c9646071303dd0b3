* bench clocks through 100 ohm with 200 ps edges, one conversion every {period}
* {cycles} normal conversions, then one whose amplify phase lasts {hold} and whose p1 never returns
* t = 0 lies in phase 1, so the operating point starts with every reset closed

vp1a p1_mid 0 pulse({vdd} 0 47.8n 0.2n 0.2n {period-48.2e-9} {period} {cycles})
vp1b p1_src p1_mid pulse(0 {-vdd} {cycles*period+47.8e-9} 0.2n 0.2n 10u 20u 1)
rp1 p1_src p1 100
vp1ea p1e_mid 0 pulse({vdd} 0 47.3n 0.2n 0.2n {period-47.7e-9} {period} {cycles})
vp1eb p1e_src p1e_mid pulse(0 {-vdd} {cycles*period+47.3e-9} 0.2n 0.2n 10u 20u 1)
rp1e p1e_src p1e 100
vp2a p2_mid 0 pulse(0 {vdd} 48.9n 0.2n 0.2n {period-52.2e-9} {period} {cycles})
vp2b p2_src p2_mid pulse(0 {vdd} {cycles*period+48.9e-9} 0.2n 0.2n {hold} 20u 1)
rp2 p2_src p2 100

* next-stage switches, driven from their own copies of the same edges
vq1a q1_mid 0 pulse({vdd} 0 47.8n 0.2n 0.2n {period-48.2e-9} {period} {cycles})
vq1b q1 q1_mid pulse(0 {-vdd} {cycles*period+47.8e-9} 0.2n 0.2n 10u 20u 1)
vq1na q1n_mid 0 pulse(0 {vdd} 47.8n 0.2n 0.2n {period-48.2e-9} {period} {cycles})
vq1nb q1_n q1n_mid pulse(0 {vdd} {cycles*period+47.8e-9} 0.2n 0.2n 10u 20u 1)
vq2a q2_mid 0 pulse(0 {vdd} 48.9n 0.2n 0.2n {period-52.2e-9} {period} {cycles})
vq2b q2 q2_mid pulse(0 {vdd} {cycles*period+48.9e-9} 0.2n 0.2n {hold} 20u 1)
vq2na q2n_mid 0 pulse({vdd} 0 48.9n 0.2n 0.2n {period-52.2e-9} {period} {cycles})
vq2nb q2_n q2n_mid pulse(0 {-vdd} {cycles*period+48.9e-9} 0.2n 0.2n {hold} 20u 1)

* next stage, 0.5 pF a side, reset to vcm in phase 1 and switched onto the outputs in phase 2
xnextp vdd 0 vcm voutp nextp q1 q1_n q2 q2_n sw_fb
xnextn vdd 0 vcm voutn nextn q1 q1_n q2 q2_n sw_fb
xcnextp nextp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcnextn nextn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

.include references.spice
vsupply vdd 0 {vdd}
