headroom of the amplifier core at the phase-2 operating point

.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice

.control
op
let margin_min = 1e6
let h = (abs(@m.xamp.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xmtail.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo mtail margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xminp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xminp.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo minp margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmnc1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xmnc1p.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo mnc1p margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmnc2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xmnc2p.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo mnc2p margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmonp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xmonp.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo monp margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xminn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xminn.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo minn margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmnc1n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xmnc1n.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo mnc1n margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmnc2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xmnc2n.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo mnc2n margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmonn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xmonn.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo monn margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmpc2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmpc2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mpc2p margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmpc1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmpc1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mpc1p margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmplp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmplp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mplp margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmpmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmpmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mpmp margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmopp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmopp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mopp margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmpc2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmpc2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mpc2n margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmpc1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmpc1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mpc1n margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmpln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmpln.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mpln margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmpmn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmpmn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mpmn margin $&h mv
let margin_min = min(margin_min, h)
let h = (abs(@m.xamp.xmopn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xmopn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo mopn margin $&h mv
let margin_min = min(margin_min, h)

echo "headroom_min_mv = $&margin_min"
let isupply = -i(vvdd)*1e6
echo "supply_current_ua = $&isupply"
let itail = @m.xamp.xmtail.msky130_fd_pr__nfet_01v8[id]*1e6
echo "tail_current_ua = $&itail"
let iout = @m.xamp.xmonp.msky130_fd_pr__nfet_01v8[id]*1e6
echo "output_current_ua = $&iout"
let icmfb = @m.xcmfb.xmcs.msky130_fd_pr__nfet_01v8[id]*1e6
echo "cmfb_current_ua = $&icmfb"

* levels to compare with the stage bench
let vyref_mv = v(vy_ref)*1000
echo "vy_ref_mv = $&vyref_mv"
let vcmc_mv = v(vcmc)*1000
echo "vcmc_mv = $&vcmc_mv"
let vcmi_mv = v(vcmi)*1000
echo "vcmi_mv = $&vcmi_mv"
let tail_mv = v(xamp.tail)*1000
echo "tail_mv = $&tail_mv"
.endc
.end
