device characterisation at gm/id 15 and |vds| 0.9 v

vsup vdd 0 1.8
vgn gn 0 0
vgp gp vdd 0

* nmos, standard and low vt
vdn35 dn35 0 0.9
xn35 dn35 gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.35
vdn50 dn50 0 0.9
xn50 dn50 gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
vdn100 dn100 0 0.9
xn100 dn100 gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
vdl35 dl35 0 0.9
xl35 dl35 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
vdl50 dl50 0 0.9
xl50 dl50 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
vdl100 dl100 0 0.9
xl100 dl100 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* pmos, standard and low vt
vdp35 dp35 vdd -0.9
xp35 dp35 gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35
vdp50 dp50 vdd -0.9
xp50 dp50 gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
vdp100 dp100 vdd -0.9
xp100 dp100 gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
vdq35 dq35 vdd -0.9
xq35 dq35 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
vdq50 dq50 vdd -0.9
xq50 dq50 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
vdq100 dq100 vdd -0.9
xq100 dq100 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1

.control
save all
foreach length 35 50 100
  save @m.xn{$length}.msky130_fd_pr__nfet_01v8[gm] @m.xn{$length}.msky130_fd_pr__nfet_01v8[gds] @m.xn{$length}.msky130_fd_pr__nfet_01v8[vth] @m.xn{$length}.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  save @m.xp{$length}.msky130_fd_pr__pfet_01v8[gm] @m.xp{$length}.msky130_fd_pr__pfet_01v8[gds] @m.xp{$length}.msky130_fd_pr__pfet_01v8[vth] @m.xp{$length}.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end

* nmos sweep
dc vgn 0 1.4 0.002
foreach length 35 50 100
  * nfet_01v8
  let id = -i(vdn{$length})
  let gmid = @m.xn{$length}.msky130_fd_pr__nfet_01v8[gm] / id
  let gain = @m.xn{$length}.msky130_fd_pr__nfet_01v8[gm] / @m.xn{$length}.msky130_fd_pr__nfet_01v8[gds]
  let vth = (@m.xn{$length}.msky130_fd_pr__nfet_01v8[vth]) * 1000
  let vdsat = (@m.xn{$length}.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let vgs = v(gn) * 1000
  meas dc vt_found find vth when gmid=15 fall=1
  meas dc vgs_found find vgs when gmid=15 fall=1
  meas dc vdsat_found find vdsat when gmid=15 fall=1
  meas dc gain_found find gain when gmid=15 fall=1
  echo "nfet_01v8_l{$length}_vt_mv = $&vt_found"
  echo "nfet_01v8_l{$length}_vgs_mv = $&vgs_found"
  echo "nfet_01v8_l{$length}_vdsat_mv = $&vdsat_found"
  echo "nfet_01v8_l{$length}_gm_gds = $&gain_found"

  * nfet_01v8_lvt
  let id = -i(vdl{$length})
  let gmid = @m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[gm] / id
  let gain = @m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[gds]
  let vth = (@m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1000
  let vdsat = (@m.xl{$length}.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  let vgs = v(gn) * 1000
  meas dc vt_found find vth when gmid=15 fall=1
  meas dc vgs_found find vgs when gmid=15 fall=1
  meas dc vdsat_found find vdsat when gmid=15 fall=1
  meas dc gain_found find gain when gmid=15 fall=1
  echo "nfet_01v8_lvt_l{$length}_vt_mv = $&vt_found"
  echo "nfet_01v8_lvt_l{$length}_vgs_mv = $&vgs_found"
  echo "nfet_01v8_lvt_l{$length}_vdsat_mv = $&vdsat_found"
  echo "nfet_01v8_lvt_l{$length}_gm_gds = $&gain_found"
end

* pmos sweep
dc vgp 0 -1.6 -0.002
foreach length 35 50 100
  * pfet_01v8
  let id = i(vdp{$length})
  let gmid = @m.xp{$length}.msky130_fd_pr__pfet_01v8[gm] / id
  let gain = @m.xp{$length}.msky130_fd_pr__pfet_01v8[gm] / @m.xp{$length}.msky130_fd_pr__pfet_01v8[gds]
  let vth = abs(@m.xp{$length}.msky130_fd_pr__pfet_01v8[vth]) * 1000
  let vdsat = abs(@m.xp{$length}.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  let vgs = (v(vdd) - v(gp)) * 1000
  meas dc vt_found find vth when gmid=15 fall=1
  meas dc vgs_found find vgs when gmid=15 fall=1
  meas dc vdsat_found find vdsat when gmid=15 fall=1
  meas dc gain_found find gain when gmid=15 fall=1
  echo "pfet_01v8_l{$length}_vt_mv = $&vt_found"
  echo "pfet_01v8_l{$length}_vgs_mv = $&vgs_found"
  echo "pfet_01v8_l{$length}_vdsat_mv = $&vdsat_found"
  echo "pfet_01v8_l{$length}_gm_gds = $&gain_found"

  * pfet_01v8_lvt
  let id = i(vdq{$length})
  let gmid = @m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[gm] / id
  let gain = @m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[gds]
  let vth = abs(@m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[vth]) * 1000
  let vdsat = abs(@m.xq{$length}.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  let vgs = (v(vdd) - v(gp)) * 1000
  meas dc vt_found find vth when gmid=15 fall=1
  meas dc vgs_found find vgs when gmid=15 fall=1
  meas dc vdsat_found find vdsat when gmid=15 fall=1
  meas dc gain_found find gain when gmid=15 fall=1
  echo "pfet_01v8_lvt_l{$length}_vt_mv = $&vt_found"
  echo "pfet_01v8_lvt_l{$length}_vgs_mv = $&vgs_found"
  echo "pfet_01v8_lvt_l{$length}_vdsat_mv = $&vdsat_found"
  echo "pfet_01v8_lvt_l{$length}_gm_gds = $&gain_found"
end
.endc
.end
