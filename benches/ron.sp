switch on-resistance over the signal range

vsup vdd 0 {vdd}
vss vss 0 0
vsig sig 0 0.9
vrefp refp 0 1.3
vrefn refn 0 0.5
vvcm vcm 0 0.9

* static gate levels through 100 ohm
rhi hi vdd 100
rlo lo vss 100

* sw_dac: input path, then each reference path
xdin vdd vss sig refp refn vcm bdin lo lo hi hi hi lo lo sw_dac
idin vss bdin 10u
xdp vdd vss sig refp refn vcm bdp hi hi lo lo lo hi hi sw_dac
idp vss bdp 10u
xdn vdd vss sig refp refn vcm bdn lo lo hi hi lo hi hi sw_dac
idn vss bdn 10u
xdc vdd vss sig refp refn vcm bdc hi lo lo hi lo hi hi sw_dac
idc vss bdc 10u

* sw_fb: input path, then feedback path
xfin vdd vss sig vss bfin hi lo lo hi sw_fb
ifin vss bfin 10u
xfout vdd vss vss sig bfout lo hi hi lo sw_fb
ifout vss bfout 10u

* sw_top
xtop vdd vss btop sig hi lo sw_top
itop vss btop 10u

* sw_trim: bit 0 set (tb to vout), bit 1 clear (tb to vcm), bridge reset
xtrim vdd vss sig sig sig sig hi lo lo lo lo hi lo vtbp vtbn tbp0 tbp1 tbp2 tbp3 tbp4 tbn0 tbn1 tbn2 tbn3 tbn4 sw_trim
itbo vss tbp0 10u
itbc vss tbp1 10u
itbr vss vtbp 10u

.control
set num_threads=1
save sig bdin bdp bdn bdc bfin bfout btop tbp0 tbp1 vtbp
dc vsig 0.5 1.3 0.1

let ron_din = (v(bdin) - v(sig)) / 10u
let ron_fin = (v(bfin) - v(sig)) / 10u
let ron_fout = (v(bfout) - v(sig)) / 10u
let ron_top = (v(btop) - v(sig)) / 10u
let ron_tbout = (v(tbp0) - v(sig)) / 10u
let ron_tbcm = (v(tbp1) - v(sig)) / 10u
let ron_reset = (v(vtbp) - v(sig)) / 10u

* reference devices only ever see their own level
let ron_dp = (v(bdp) - 1.3) / 10u
let ron_dn = (v(bdn) - 0.5) / 10u
let ron_dc = (v(bdc) - 0.9) / 10u

print v(sig) ron_din ron_fin ron_fout ron_top ron_tbout ron_tbcm ron_reset ron_dp ron_dn ron_dc

let m = vecmax(ron_din)
echo "ron_sw_dac_vin_max_ohm = $&m"
let m = vecmax(ron_dp)
echo "ron_sw_dac_refp_max_ohm = $&m"
let m = vecmax(ron_dn)
echo "ron_sw_dac_refn_max_ohm = $&m"
let m = vecmax(ron_dc)
echo "ron_sw_dac_vcm_max_ohm = $&m"
let m = vecmax(ron_fin)
echo "ron_sw_fb_vin_max_ohm = $&m"
let m = vecmax(ron_fout)
echo "ron_sw_fb_vout_max_ohm = $&m"
let m = vecmax(ron_top)
echo "ron_sw_top_x_max_ohm = $&m"
let m = vecmax(ron_tbout)
echo "ron_sw_trim_vout_max_ohm = $&m"
let m = vecmax(ron_tbcm)
echo "ron_sw_trim_vcm_max_ohm = $&m"
let m = vecmax(ron_reset)
echo "ron_sw_trim_reset_max_ohm = $&m"
.endc
.end
