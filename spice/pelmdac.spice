* pelmdac: 2.5-bit first stage of a 12-bit 10 MS/s pipeline ADC, RPGE MDAC

* the multiplying DAC alone, driven by the sub-ADC's thermometer code and the buffered clocks
.subckt pelmdac_mdac vdd vss vinp vinn voutp voutn refp refn vcm
+ trim0 trim1 trim2 trim3 trim4 t0 t1 t2 t3 t4 t5 t0_n t1_n t2_n t3_n t4_n t5_n
+ p1b p1b_n p1eb p1eb_n p2b p2b_n

* dac bottom-plate switches: plates k and 7 - k follow comparators k - 1 and 6 - k together,
* to refp when both are high, refn when both are low and vcm between (p side; the n side is mirrored)
xdacp1 vdd vss vinp refp refn vcm bp1 t0 t5 t0_n t5_n p1b p1b_n p2b sw_dac
xdacp2 vdd vss vinp refp refn vcm bp2 t1 t4 t1_n t4_n p1b p1b_n p2b sw_dac
xdacp3 vdd vss vinp refp refn vcm bp3 t2 t3 t2_n t3_n p1b p1b_n p2b sw_dac
xdacp4 vdd vss vinp refp refn vcm bp4 t3 t2 t3_n t2_n p1b p1b_n p2b sw_dac
xdacp5 vdd vss vinp refp refn vcm bp5 t4 t1 t4_n t1_n p1b p1b_n p2b sw_dac
xdacp6 vdd vss vinp refp refn vcm bp6 t5 t0 t5_n t0_n p1b p1b_n p2b sw_dac
xdacn1 vdd vss vinn refp refn vcm bn1 t0_n t5_n t0 t5 p1b p1b_n p2b sw_dac
xdacn2 vdd vss vinn refp refn vcm bn2 t1_n t4_n t1 t4 p1b p1b_n p2b sw_dac
xdacn3 vdd vss vinn refp refn vcm bn3 t2_n t3_n t2 t3 p1b p1b_n p2b sw_dac
xdacn4 vdd vss vinn refp refn vcm bn4 t3_n t2_n t3 t2 p1b p1b_n p2b sw_dac
xdacn5 vdd vss vinn refp refn vcm bn5 t4_n t1_n t4 t1 p1b p1b_n p2b sw_dac
xdacn6 vdd vss vinn refp refn vcm bn6 t5_n t0_n t5 t0 p1b p1b_n p2b sw_dac

* feedback plates and the input-only plates
xfbp vdd vss vinp voutp bfp p1b p1b_n p2b p2b_n sw_fb
xfbn vdd vss vinn voutn bfn p1b p1b_n p2b p2b_n sw_fb
xinp vdd vss vinp vcm bxp p1b p1b_n p2b p2b_n sw_fb
xinn vdd vss vinn vcm bxn p1b p1b_n p2b p2b_n sw_fb

* top plates to vcmi on p1e, outputs to vcm on p1
xtopp vdd vss vxp vcmi p1eb p1eb_n sw_top
xtopn vdd vss vxn vcmi p1eb p1eb_n sw_top
xrstp vdd vss voutp vcm p1b p1b_n sw_top
xrstn vdd vss voutn vcm p1b p1b_n sw_top

* gain trim
xtrim vdd vss voutp voutn vcm vcmi trim0 trim1 trim2 trim3 trim4 p1eb p1eb_n vtbp vtbn
+ tbp0 tbp1 tbp2 tbp3 tbp4 tbn0 tbn1 tbn2 tbn3 tbn4 sw_trim

* main capacitor array
xarray vxp bp1 bp2 bp3 bp4 bp5 bp6 bfp bxp vtbp tbp0 tbp1 tbp2 tbp3 tbp4
+ vxn bn1 bn2 bn3 bn4 bn5 bn6 bfn bxn vtbn tbn0 tbn1 tbn2 tbn3 tbn4 mdac_array

* amplifier, common-mode feedback and bias
xamp vdd vss vxp vxn voutp voutn bp1 bp2 bp3 bp4 bp5 bp6 bfp bxp
+ bn1 bn2 bn3 bn4 bn5 bn6 bfn bxn p1b p1b_n p1eb p1eb_n
+ iamp vcmc vbpl vbnc1 vbnc2 vbpc1 vbpc2 vy_ref vbp_out vbn_out vbn_casc rpge_amp
xampb vdd vss iamp vcmc vbpl vbnc1 vbnc2 vbpc1 vbpc2 vy_ref vbp_out vbn_out vcmi vbn_casc amp_bias
xcmfb vdd vss voutp voutn vcm p1b p1b_n p2b p2b_n icm vcmc cmfb
xbias vdd vss iamp icm bias_gen

.ends pelmdac_mdac

.subckt pelmdac vdd vss vinp vinn voutp voutn refp refn vcm p1 p1e p2
+ trim0 trim1 trim2 trim3 trim4 t0 t1 t2 t3 t4 t5

* clocks
xclk vdd vss p1 p1e p2 p1b p1b_n p1eb p1eb_n p2b p2b_n clkbuf

* sub-adc
xladder refp refn vss tap3 tap5 tap7 tap9 tap11 tap13 ladder
xcmp0 vdd vss vinp vinn tap3 tap13 p1eb_n t0 t0_n comparator
xcmp1 vdd vss vinp vinn tap5 tap11 p1eb_n t1 t1_n comparator
xcmp2 vdd vss vinp vinn tap7 tap9 p1eb_n t2 t2_n comparator
xcmp3 vdd vss vinp vinn tap9 tap7 p1eb_n t3 t3_n comparator
xcmp4 vdd vss vinp vinn tap11 tap5 p1eb_n t4 t4_n comparator
xcmp5 vdd vss vinp vinn tap13 tap3 p1eb_n t5 t5_n comparator

* the residue path: capacitor array, its switches, the gain trim and the amplifier
xmdac vdd vss vinp vinn voutp voutn refp refn vcm trim0 trim1 trim2 trim3 trim4
+ t0 t1 t2 t3 t4 t5 t0_n t1_n t2_n t3_n t4_n t5_n p1b p1b_n p1eb p1eb_n p2b p2b_n pelmdac_mdac

.ends pelmdac
