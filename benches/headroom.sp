headroom of the amplifier stacks at the end of phase 2, residues of +0.8 V and -0.8 V
.include ../spice/pelmdac.spice
.include ../trim/typical.spice

.param period=100n cycles=3 hold=47.8n
.include clocks.spice

* +0.8 V for conversions 0 and 1, -0.8 V for conversions 2 and 3 (codes +3 and -3)
vinp_src inp_src 0 pwl(0 1.3 250n 1.3 251n 0.5)
rinp inp_src vinp 50
vinn_src inn_src 0 pwl(0 0.5 250n 0.5 251n 1.3)
rinn inn_src vinn 50

xdut vdd 0 vinp vinn voutp voutn refp refn vcm p1 p1e p2 trim0 trim1 trim2 trim3 trim4
+ t0 t1 t2 t3 t4 t5 pelmdac

.control
set nmos = ( xmtail xminp xminn xmnc1p xmnc1n xmnc2p xmnc2n xmonp xmonn xmocp xmocn )
set pmos = ( xmpc2p xmpc2n xmpc1p xmpc1n xmplp xmpln xmpmp xmpmn xmopp xmopn )
set switches = ( xrstp xrstn )

save voutp voutn xdut.xmdac.vxp xdut.xmdac.vxn xdut.xmdac.vcmi t0 t5
foreach dev $nmos
  save @m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev $pmos
  save @m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach sw $switches
  save @m.xdut.xmdac.{$sw}.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmdac.{$sw}.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
end

tran 0.5n 400n 0 0.25n
let last = length(time) - 1
if time[last] < 399e-9
  echo "headroom: transient stopped at $&time[last] s"
  quit 1
end

* 0.4 ns before p2 falls in conversions 1 and 3, and late in their phase 1
* each index is the last sample at or before its time
let reads = vector(2)
let reads[0] = 196.5e-9
let reads[1] = 396.5e-9
let phase1 = vector(2)
let phase1[0] = 146e-9
let phase1[1] = 346e-9
let at = vector(2)
let at1 = vector(2)
let at[0] = mean(time le reads[0]) * length(time) - 1
let at[1] = mean(time le reads[1]) * length(time) - 1
let at1[0] = mean(time le phase1[0]) * length(time) - 1
let at1[1] = mean(time le phase1[1]) * length(time) - 1

* residues at the read times
let k = at[0]
let res_pos = v(voutp)[k] - v(voutn)[k]
let k = at[1]
let res_neg = v(voutp)[k] - v(voutn)[k]
echo "residue_pos_v = $&res_pos"
echo "residue_neg_v = $&res_neg"

* vds - vdsat of every stack device, the worse of the two residues
let margin_min = 1e6
foreach dev $nmos
  let vds = abs(@m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let k = at[0]
  let h_pos = (vds[k] - vdsat[k]) * 1000
  let k = at[1]
  let h_neg = (vds[k] - vdsat[k]) * 1000
  let h = min(h_pos, h_neg)
  if h_pos < h_neg
    let k = at[0]
  end
  let vds_mv = vds[k] * 1000
  let vdsat_mv = vdsat[k] * 1000
  echo "$dev margin $&h mv (+0.8 V $&h_pos, -0.8 V $&h_neg), vds $&vds_mv, vdsat $&vdsat_mv"
  let margin_min = min(margin_min, h)
end
foreach dev $pmos
  let vds = abs(@m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat = abs(@m.xdut.xmdac.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let k = at[0]
  let h_pos = (vds[k] - vdsat[k]) * 1000
  let k = at[1]
  let h_neg = (vds[k] - vdsat[k]) * 1000
  let h = min(h_pos, h_neg)
  if h_pos < h_neg
    let k = at[0]
  end
  let vds_mv = vds[k] * 1000
  let vdsat_mv = vdsat[k] * 1000
  echo "$dev margin $&h mv (+0.8 V $&h_pos, -0.8 V $&h_neg), vds $&vds_mv, vdsat $&vdsat_mv"
  let margin_min = min(margin_min, h)
end
echo "headroom_min_mv = $&margin_min"

* phase-1 current from vcm through both output resets, the larger of the two reads
let reset_max = 0
let i_p = @m.xdut.xmdac.xrstp.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmdac.xrstp.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_n = @m.xdut.xmdac.xrstn.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmdac.xrstn.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_reset = (abs(i_p) + abs(i_n)) * 1e6
foreach n 0 1
  let k = at1[$n]
  let reset_max = max(reset_max, i_reset[k])
end
echo "reset_current_ua = $&reset_max"

* input common mode at the read times against vcmi at the end of phase 1
let vx_cm = (v(xdut.xmdac.vxp) + v(xdut.xmdac.vxn)) / 2
let cm_shift = 0
foreach n 0 1
  let k = at[$n]
  let k1 = at1[$n]
  let shift = (vx_cm[k] - v(xdut.xmdac.vcmi)[k1]) * 1000
  if abs(shift) > abs(cm_shift)
    let cm_shift = shift
  end
end
echo "input_cm_shift_mv = $&cm_shift"
.endc
.end
