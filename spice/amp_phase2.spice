* phase-2 network around rpge_amp and cmfb for the loop and headroom benches

vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp refp 0 1.3
vrefn refn 0 0.5
vvcm vcm 0 0.9

* clocks held in phase 2, each through 100 ohm
vc1 c1 0 0
rc1 c1 p1b 100
vc1n c1n 0 {vdd}
rc1n c1n p1b_n 100
vc1e c1e 0 0
rc1e c1e p1eb 100
vc1en c1en 0 {vdd}
rc1en c1en p1eb_n 100
vc2 c2 0 {vdd}
rc2 c2 p2b 100
vc2n c2n 0 0
rc2n c2n p2b_n 100

* the real bias generator, so the block benches sit at the stage's bias at every corner
* it has its own supply source, so i(vvdd) is the amplifier and cmfb alone
vvddb vddb 0 {vdd}
xbias vddb vss iamp icm bias_gen

xamp vdd vss vxp vxn voutpa voutna bp1 bp2 bp3 bp4 bp5 bp6 bfpa bxp bn1 bn2 bn3 bn4 bn5 bn6 bfna bxn
+ p1b p1b_n p1eb p1eb_n vcmi iamp vcmc rpge_amp
xcmfb vdd vss voutp voutn vcm p1b p1b_n p2b p2b_n icm vcmc cmfb

* loop breaks, each a zero-volt probe with a current injection (Tian); benches set the ac values
vbrkp vxp vap dc 0 ac 0
vbrkn vxn van dc 0 ac 0
ibrkp 0 vxp dc 0 ac 0
ibrkn 0 vxn dc 0 ac 0
vparp bfpa bfp dc 0 ac 0
vparn bfna bfn dc 0 ac 0
iparp 0 bfpa dc 0 ac 0
iparn 0 bfna dc 0 ac 0
vobrkp voutp voutpa dc 0 ac 0
vobrkn voutn voutna dc 0 ac 0
iobrkp 0 voutp dc 0 ac 0
iobrkn 0 voutn dc 0 ac 0

* main array stand-in until mdac_array exists: six cu of 125 ff, flipping cf, slice and trim bridge
xcup1 vap bp1 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacp1 bp1 refp 200
xcup2 vap bp2 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacp2 bp2 refp 200
xcup3 vap bp3 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacp3 bp3 refp 200
xcup4 vap bp4 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacp4 bp4 refn 200
xcup5 vap bp5 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacp5 bp5 refn 200
xcup6 vap bp6 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacp6 bp6 refn 200
xcfp vap bfp sky130_fd_pr__cap_mim_m3_1 W=10.95 L=10.95 MF=1 m=1
rfbp bfp voutp {ron_fb}
xcslicep vap bxp sky130_fd_pr__cap_mim_m3_1 W=1 L=0.7 MF=1 m=1
rbxp bxp vcm 300
xcbridgep vap vtbp sky130_fd_pr__cap_mim_m3_1 W=1.82 L=1.82 MF=1 m=1
xctrimsetp vtbp tbsp sky130_fd_pr__cap_mim_m3_1 W=1.82 L=1.82 MF=1 m=1
rtrimsetp tbsp voutp 1k
xctrimclrp vtbp tbcp sky130_fd_pr__cap_mim_m3_1 W=1.76 L=1.76 MF=1 m=1
rtrimclrp tbcp vcm 1k
cw_vap vap 0 20f
* next stage: sw_fb on-resistance and 0.5 pF
rnextp voutp nxp {ron_fb}
xcnextp nxp vss sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1 m=1
xcun1 van bn1 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacn1 bn1 refn 200
xcun2 van bn2 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacn2 bn2 refn 200
xcun3 van bn3 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacn3 bn3 refn 200
xcun4 van bn4 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacn4 bn4 refp 200
xcun5 van bn5 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacn5 bn5 refp 200
xcun6 van bn6 sky130_fd_pr__cap_mim_m3_1 W=7.72 L=7.72 MF=1 m=1
rdacn6 bn6 refp 200
xcfn van bfn sky130_fd_pr__cap_mim_m3_1 W=10.95 L=10.95 MF=1 m=1
rfbn bfn voutn {ron_fb}
xcslicen van bxn sky130_fd_pr__cap_mim_m3_1 W=1 L=0.7 MF=1 m=1
rbxn bxn vcm 300
xcbridgen van vtbn sky130_fd_pr__cap_mim_m3_1 W=1.82 L=1.82 MF=1 m=1
xctrimsetn vtbn tbsn sky130_fd_pr__cap_mim_m3_1 W=1.82 L=1.82 MF=1 m=1
rtrimsetn tbsn voutn 1k
xctrimclrn vtbn tbcn sky130_fd_pr__cap_mim_m3_1 W=1.76 L=1.76 MF=1 m=1
rtrimclrn tbcn vcm 1k
cw_van van 0 20f
* next stage: sw_fb on-resistance and 0.5 pF
rnextn voutn nxn {ron_fb}
xcnextn nxn vss sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62 MF=1 m=1

* dc only: huge inductors stand for the phase-1 resets and hold every floating node at its reset level,
* so the ac analysis sees the phase-2 loops closed around the settled state
lvap vap vcmi 1e15
lvan van vcmi 1e15
lvoutp voutp voutpdc 1e15
lvoutn voutn voutndc 1e15
vvoutp voutpdc 0 {vcm_out + vres/2}
vvoutn voutndc 0 {vcm_out - vres/2}
lvyp xamp.vyp xamp.vy_ref 1e15
lvyn xamp.vyn xamp.vy_ref 1e15
lgpp xamp.gpp xamp.vbp_out 1e15
lgpn xamp.gpn xamp.vbp_out 1e15
lx2p xamp.vx2p xamp.vbn_out 1e15
lx2n xamp.vx2n xamp.vbn_out 1e15
lcs xcmfb.vcs icm 1e15
lvtbp vtbp vcmi 1e15
lvtbn vtbn vcmi 1e15

