* phase-2 network around rpge_amp and cmfb for the loop and headroom benches

vvdd vdd 0 {vdd}
vvss vss 0 0

* references, common mode and a quiet input, as the stage bench drives them
.include ../benches/references.spice
vinp_src inp_src 0 0.9
rinp inp_src vinp 50
vinn_src inn_src 0 0.9
rinn inn_src vinn 50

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
* bias and switches have their own supply sources, so i(vvdd) is the amplifier and cmfb alone
vvddb vddb 0 {vdd}
vvdds vdds 0 {vdd}
xbias vddb vss iamp icm bias_gen

xamp vdd vss vxp vxn voutpa voutna bp1 bp2 bp3 bp4 bp5 bp6 bfpa bxp bn1 bn2 bn3 bn4 bn5 bn6 bfna bxn
+ p1b p1b_n p1eb p1eb_n iamp vcmc vbpl vbnc1 vbnc2 vbpc1 vbpc2 vy_ref vbp_out vbn_out vbn_casc rpge_amp
xampb vdd vss iamp vcmc vbpl vbnc1 vbnc2 vbpc1 vbpc2 vy_ref vbp_out vbn_out vcmi vbn_casc amp_bias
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

* code d = 0: every dac plate on vcm
vs1 shi 0 {vdd}
rs1 shi sel_hi 100
vs0 slo 0 0
rs0 slo sel_lo 100
xdacp1 vdds vss vinp refp refn vcm bp1 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacp2 vdds vss vinp refp refn vcm bp2 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacp3 vdds vss vinp refp refn vcm bp3 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacp4 vdds vss vinp refp refn vcm bp4 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacp5 vdds vss vinp refp refn vcm bp5 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacp6 vdds vss vinp refp refn vcm bp6 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacn1 vdds vss vinn refp refn vcm bn1 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacn2 vdds vss vinn refp refn vcm bn2 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacn3 vdds vss vinn refp refn vcm bn3 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacn4 vdds vss vinn refp refn vcm bn4 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacn5 vdds vss vinn refp refn vcm bn5 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac
xdacn6 vdds vss vinn refp refn vcm bn6 sel_hi sel_lo sel_lo sel_hi p1b p1b_n p2b sw_dac

* feedback and slice plates
xfbp vdds vss vinp voutp bfp p1b p1b_n p2b p2b_n sw_fb
xfbn vdds vss vinn voutn bfn p1b p1b_n p2b p2b_n sw_fb
xinp vdds vss vinp vcm bxp p1b p1b_n p2b p2b_n sw_fb
xinn vdds vss vinn vcm bxn p1b p1b_n p2b p2b_n sw_fb

* top-plate and output resets, open in phase 2
xtopp vdds vss vap vcmi p1eb p1eb_n sw_top
xtopn vdds vss van vcmi p1eb p1eb_n sw_top
xrstp vdds vss voutp vcm p1b p1b_n sw_top
xrstn vdds vss voutn vcm p1b p1b_n sw_top

* gain trim at code 16
vt4 t4 0 {vdd}
rt4 t4 trim4 100
vt0 t0 0 0
rt0 t0 trim0 100
rt1 t0 trim1 100
rt2 t0 trim2 100
rt3 t0 trim3 100
xtrim vdds vss voutp voutn vcm vcmi trim0 trim1 trim2 trim3 trim4 p1eb p1eb_n vtbp vtbn
+ tbp0 tbp1 tbp2 tbp3 tbp4 tbn0 tbn1 tbn2 tbn3 tbn4 sw_trim

xarray vap bp1 bp2 bp3 bp4 bp5 bp6 bfp bxp vtbp tbp0 tbp1 tbp2 tbp3 tbp4
+ van bn1 bn2 bn3 bn4 bn5 bn6 bfn bxn vtbn tbn0 tbn1 tbn2 tbn3 tbn4 mdac_array

* next stage, 0.5 pf a side through its own switch held in phase 2
xnextp vdds vss vcm voutp nextp p1b p1b_n p2b p2b_n sw_fb
xnextn vdds vss vcm voutn nextn p1b p1b_n p2b p2b_n sw_fb
xcnextp nextp vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xcnextn nextn vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1

* dc only: huge inductors stand for the phase-1 resets and hold every floating node at its reset level,
* so the ac analysis sees the phase-2 loops closed around the settled state
lvap vap vcmi 1e15
lvan van vcmi 1e15
lvoutp voutp voutpdc 1e15
lvoutn voutn voutndc 1e15
vvoutp voutpdc 0 {vcm_out + vres/2}
vvoutn voutndc 0 {vcm_out - vres/2}
lvyp xamp.vyp vy_ref 1e15
lvyn xamp.vyn vy_ref 1e15
lgpp xamp.gpp vbp_out 1e15
lgpn xamp.gpn vbp_out 1e15
lx2p xamp.vx2p vbn_out 1e15
lx2n xamp.vx2n vbn_out 1e15
lcs xcmfb.vcs icm 1e15
lvtbp vtbp vcmi 1e15
lvtbn vtbn vcmi 1e15

