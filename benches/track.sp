track-mode distortion of the input sampling network

vsup vdd 0 {vdd}
vss vss 0 0
vcm cm 0 0.9
vcmi cmi 0 0.9
vrefp refp 0 1.3
vrefn refn 0 0.5

* 1 MHz full-scale differential sine from 50 ohm
vsp sp 0 sin(0.9 0.4 1meg)
rsp sp vinp 50
vsn sn 0 sin(0.9 -0.4 1meg)
rsn sn vinn 50

* phase 1 held: gates static through 100 ohm
rhi hi vdd 100
rlo lo vss 100

* side p: dac units, flip part, slice, top plate
xdp1 vdd vss vinp refp refn cm bp1 lo lo hi hi hi lo lo sw_dac
xdp2 vdd vss vinp refp refn cm bp2 lo lo hi hi hi lo lo sw_dac
xdp3 vdd vss vinp refp refn cm bp3 lo lo hi hi hi lo lo sw_dac
xdp4 vdd vss vinp refp refn cm bp4 lo lo hi hi hi lo lo sw_dac
xdp5 vdd vss vinp refp refn cm bp5 lo lo hi hi hi lo lo sw_dac
xdp6 vdd vss vinp refp refn cm bp6 lo lo hi hi hi lo lo sw_dac
xfp vdd vss vinp cm bfp hi lo lo hi sw_fb
xxp vdd vss vinp cm bxp hi lo lo hi sw_fb
xtp vdd vss vxp cmi hi lo sw_top

* side p: parallel array of the amplifier on the same bottom plates
xcpp1 vx2p bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpp2 vx2p bp2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpp3 vx2p bp3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpp4 vx2p bp4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpp5 vx2p bp5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpp6 vx2p bp6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcfp vx2p bfp sky130_fd_pr__cap_mim_m3_1 w=2.72 l=14.39 mf=1 m=1
xcxp vx2p bxp sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 mf=1 m=1
xt2p vdd vss vx2p cmi hi lo sw_top

* side n: dac units, flip part, slice, top plate
xdn1 vdd vss vinn refp refn cm bn1 lo lo hi hi hi lo lo sw_dac
xdn2 vdd vss vinn refp refn cm bn2 lo lo hi hi hi lo lo sw_dac
xdn3 vdd vss vinn refp refn cm bn3 lo lo hi hi hi lo lo sw_dac
xdn4 vdd vss vinn refp refn cm bn4 lo lo hi hi hi lo lo sw_dac
xdn5 vdd vss vinn refp refn cm bn5 lo lo hi hi hi lo lo sw_dac
xdn6 vdd vss vinn refp refn cm bn6 lo lo hi hi hi lo lo sw_dac
xfn vdd vss vinn cm bfn hi lo lo hi sw_fb
xxn vdd vss vinn cm bxn hi lo lo hi sw_fb
xtn vdd vss vxn cmi hi lo sw_top

* side n: parallel array of the amplifier on the same bottom plates
xcpn1 vx2n bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpn2 vx2n bn2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpn3 vx2n bn3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpn4 vx2n bn4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpn5 vx2n bn5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcpn6 vx2n bn6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1
xcfn vx2n bfn sky130_fd_pr__cap_mim_m3_1 w=2.72 l=14.39 mf=1 m=1
xcxn vx2n bxn sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 mf=1 m=1
xt2n vdd vss vx2n cmi hi lo sw_top

* main array, trim at code 16
xa vxp bp1 bp2 bp3 bp4 bp5 bp6 bfp bxp vtbp tbp0 tbp1 tbp2 tbp3 tbp4 vxn bn1 bn2 bn3 bn4 bn5 bn6 bfn bxn vtbn tbn0 tbn1 tbn2 tbn3 tbn4 mdac_array
xtrim vdd vss cm cm cm cmi lo lo lo lo hi hi lo vtbp vtbn tbp0 tbp1 tbp2 tbp3 tbp4 tbn0 tbn1 tbn2 tbn3 tbn4 sw_trim

.control
set num_threads=1
save bp1 bp2 bp3 bp4 bp5 bp6 bfp bxp bn1 bn2 bn3 bn4 bn5 bn6 bfn bxn
* the sine is slow against a 1 ns step; linearize reads it on the 0.25 ns grid (at fast_hot sample 1,
* HD2 and HD3 within 0.01 dB of a 0.25 ns step)
tran 0.25n 3u 1u 1n

* two whole periods, uniform grid, last point dropped
* the sampled input is the plates' mean weighted by their charge on x: six units, Cf of 1.984 units
* and the slice, 0.016 units through the bridge
linearize v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bfp) v(bxp) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(bn6) v(bfn) v(bxn)
let n = length(time) - 2
let units = v(bp1) + v(bp2) + v(bp3) + v(bp4) + v(bp5) + v(bp6) - v(bn1) - v(bn2) - v(bn3) - v(bn4) - v(bn5) - v(bn6)
let plates = units + 1.984 * (v(bfp) - v(bfn)) + 0.016 * (v(bxp) - v(bxn))
let vd = plates[0,n] / 8
let t = time[0,n]
let w = 2*pi*1e6

* dft at the fundamental and the harmonics
let a1 = 2*mean(vd*cos(w*t))
let b1 = 2*mean(vd*sin(w*t))
let a2 = 2*mean(vd*cos(2*w*t))
let b2 = 2*mean(vd*sin(2*w*t))
let a3 = 2*mean(vd*cos(3*w*t))
let b3 = 2*mean(vd*sin(3*w*t))
let h1 = sqrt(a1*a1 + b1*b1)
let h3 = sqrt(a3*a3 + b3*b3)
let h2 = sqrt(a2*a2 + b2*b2)
let hd3 = 20*log10(h3/h1)
let hd2 = 20*log10(h2/h1)
let gain = h1/0.8

* the source has zero phase, so the fundamental gives the delay
let delay = atan(-a1/b1)/w*1e12

* deviation from the fitted, delayed copy
let fit = mean(vd) + a1*cos(w*t) + b1*sin(w*t)
let err = vecmax(abs(vd - fit))*1000

echo "track_hd3_dbc = $&hd3"
echo "track_hd2_dbc = $&hd2"
echo "track_error_mv = $&err"
echo "track_delay_ps = $&delay"
echo "track_gain = $&gain"
.endc
.end
