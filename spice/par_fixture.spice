* capacitance fixtures beside the phase-2 network: a copy of rpge_amp and one of mdac_array, every pin on
* its own source. the decks copy the dc levels of the live network into these sources after an op, drive
* one pin at a time with 1 v of ac and read the current into the source that holds vx2 (or vx). that is the
* charge the summing node takes from the pin, which is what counts for the phase-2 charge balance, and
* the coupling of vx2 to vout read this way is the charge it moves, not the larger cdg of the drain current.

vfvdd fvdd 0 {vdd}

* core copy
xcore fvdd 0 fvxp fvxn fpo fno fp1 fp2 fp3 fp4 fp5 fp6 fpf fpx fn1 fn2 fn3 fn4 fn5 fn6 fnf fnx
+ fp1b fp1b_n fp1eb fp1eb_n fiamp fvcmc fvbpl fvbnc1 fvbnc2 fvbpc1 fvbpc2 fvy_ref fvbp_out fvbn_out fvbn_casc rpge_amp

vfvxp fvxp 0 dc 0.9 ac 0
vfvxn fvxn 0 dc 0.9 ac 0
vfpo fpo 0 dc 0.9 ac 0
vfno fno 0 dc 0.9 ac 0
vfp1 fp1 0 dc 0.9 ac 0
vfp2 fp2 0 dc 0.9 ac 0
vfp3 fp3 0 dc 0.9 ac 0
vfp4 fp4 0 dc 0.9 ac 0
vfp5 fp5 0 dc 0.9 ac 0
vfp6 fp6 0 dc 0.9 ac 0
vfpf fpf 0 dc 0.9 ac 0
vfpx fpx 0 dc 0.9 ac 0
vfn1 fn1 0 dc 0.9 ac 0
vfn2 fn2 0 dc 0.9 ac 0
vfn3 fn3 0 dc 0.9 ac 0
vfn4 fn4 0 dc 0.9 ac 0
vfn5 fn5 0 dc 0.9 ac 0
vfn6 fn6 0 dc 0.9 ac 0
vfnf fnf 0 dc 0.9 ac 0
vfnx fnx 0 dc 0.9 ac 0
vfp1b fp1b 0 dc 0 ac 0
vfp1b_n fp1b_n 0 dc {vdd} ac 0
vfp1eb fp1eb 0 dc 0 ac 0
vfp1eb_n fp1eb_n 0 dc {vdd} ac 0
vfiamp fiamp 0 dc 0.6 ac 0
vfvcmc fvcmc 0 dc 1 ac 0
vfvbpl fvbpl 0 dc 1 ac 0
vfvbnc1 fvbnc1 0 dc 1 ac 0
vfvbnc2 fvbnc2 0 dc 1 ac 0
vfvbpc1 fvbpc1 0 dc 1 ac 0
vfvbpc2 fvbpc2 0 dc 0.6 ac 0
vfvy_ref fvy_ref 0 dc 0.9 ac 0
vfvbp_out fvbp_out 0 dc 0.9 ac 0
vfvbn_out fvbn_out 0 dc 0.6 ac 0
vfvbn_casc fvbn_casc 0 dc 0.8 ac 0

* vx2 on its reading source, the floating phase-2 nodes held at their reset levels for dc only
vfx2p xcore.vx2p 0 dc 0.6 ac 0
vfx2n xcore.vx2n 0 dc 0.6 ac 0
lfvyp xcore.vyp fvy_ref 1e15
lfvyn xcore.vyn fvy_ref 1e15
lfgpp xcore.gpp fvbp_out 1e15
lfgpn xcore.gpn fvbp_out 1e15

* main array copy at code 16 of the trim, bridge node floating
xmain fmxp fmp1 fmp2 fmp3 fmp4 fmp5 fmp6 fmpf fmpx fmtbp fmtp0 fmtp1 fmtp2 fmtp3 fmpt
+ fmxn fmn1 fmn2 fmn3 fmn4 fmn5 fmn6 fmnf fmnx fmtbn fmtn0 fmtn1 fmtn2 fmtn3 fmnt mdac_array

vfmxp fmxp 0 dc 0.9 ac 0
vfmxn fmxn 0 dc 0.9 ac 0
vfmp1 fmp1 0 dc 0.9 ac 0
vfmp2 fmp2 0 dc 0.9 ac 0
vfmp3 fmp3 0 dc 0.9 ac 0
vfmp4 fmp4 0 dc 0.9 ac 0
vfmp5 fmp5 0 dc 0.9 ac 0
vfmp6 fmp6 0 dc 0.9 ac 0
vfmpf fmpf 0 dc 0.9 ac 0
vfmpx fmpx 0 dc 0.9 ac 0
vfmtp0 fmtp0 0 dc 0.9 ac 0
vfmtp1 fmtp1 0 dc 0.9 ac 0
vfmtp2 fmtp2 0 dc 0.9 ac 0
vfmtp3 fmtp3 0 dc 0.9 ac 0
vfmpt fmpt 0 dc 0.9 ac 0
vfmn1 fmn1 0 dc 0.9 ac 0
vfmn2 fmn2 0 dc 0.9 ac 0
vfmn3 fmn3 0 dc 0.9 ac 0
vfmn4 fmn4 0 dc 0.9 ac 0
vfmn5 fmn5 0 dc 0.9 ac 0
vfmn6 fmn6 0 dc 0.9 ac 0
vfmnf fmnf 0 dc 0.9 ac 0
vfmnx fmnx 0 dc 0.9 ac 0
vfmtn0 fmtn0 0 dc 0.9 ac 0
vfmtn1 fmtn1 0 dc 0.9 ac 0
vfmtn2 fmtn2 0 dc 0.9 ac 0
vfmtn3 fmtn3 0 dc 0.9 ac 0
vfmnt fmnt 0 dc 0.9 ac 0
lfmtbp fmtbp fmxp 1e15
lfmtbn fmtbn fmxn 1e15

* pins of the core copy and the live nodes whose dc levels the decks copy into them, in the same order
.control
set fixture_sources = ( vfvxp vfvxn vfpo vfno vfp1 vfp2 vfp3 vfp4 vfp5 vfp6 vfpf vfpx vfn1 vfn2 vfn3 vfn4 vfn5 vfn6 vfnf vfnx vfp1b vfp1b_n vfp1eb vfp1eb_n vfiamp vfvcmc vfvbpl vfvbnc1 vfvbnc2 vfvbpc1 vfvbpc2 vfvy_ref vfvbp_out vfvbn_out vfvbn_casc vfx2p vfx2n )
set fixture_nodes = ( vxp vxn voutpa voutna bp1 bp2 bp3 bp4 bp5 bp6 bfpa bxp bn1 bn2 bn3 bn4 bn5 bn6 bfna bxn p1b p1b_n p1eb p1eb_n iamp vcmc vbpl vbnc1 vbnc2 vbpc1 vbpc2 vy_ref vbp_out vbn_out vbn_casc xamp.vx2p xamp.vx2n )
.endc
