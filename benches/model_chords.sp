pelmdac effective amplifier gain at three output levels and output slew rate, for the model
* seven conversions of 300 ns: a settling one, then chords at residues -0.8 to -0.4, -0.2 to 0.2 and 0.4 to 0.8 V
* gains feed only the model's finite-gain term, so the ramp bench's read-error bound is not repeated here
* the multiplying DAC runs without the sub-ADC: the bench sets each conversion's code, as the comparators
* would decide it, and the amplifier sees the same array, switches, clocks and load
.option reltol=1e-4 vntol=1e-9 abstol=1e-14
.param period=300n cycles=7 hold={period-52.2e-9}
.include ../spice/pelmdac.spice
.include clocks.spice

* one level a conversion, each applied after the previous sampling edge
vinp_src inp_src 0 pwl(0 0.9 51e-9 0.9 52e-9 0.5 {1*period+51e-9} 0.5 {1*period+52e-9} 0.55
+ {2*period+51e-9} 0.55 {2*period+52e-9} 0.875 {3*period+51e-9} 0.875 {3*period+52e-9} 0.925
+ {4*period+51e-9} 0.925 {4*period+52e-9} 1.25 {5*period+51e-9} 1.25 {5*period+52e-9} 1.3)
rinp inp_src vinp 50
vinn_src inn_src 0 pwl(0 0.9 51e-9 0.9 52e-9 1.3 {1*period+51e-9} 1.3 {1*period+52e-9} 1.25
+ {2*period+51e-9} 1.25 {2*period+52e-9} 0.925 {3*period+51e-9} 0.925 {3*period+52e-9} 0.875
+ {4*period+51e-9} 0.875 {4*period+52e-9} 0.55 {5*period+51e-9} 0.55 {5*period+52e-9} 0.5)
rinn inn_src vinn 50

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

* thermometer code of each conversion, set 20 ns into its phase 1, where the DAC switches ignore it:
* code 0 for the settling conversion and around 0 V, -3 at -0.8 V and +3 at +0.8 V
vlow low_src 0 pwl(0 {vdd} {period+20e-9} {vdd} {period+20.2e-9} 0 {3*period+20e-9} 0 {3*period+20.2e-9} {vdd})
rlow low_src tlow 100
vlown lown_src 0 pwl(0 0 {period+20e-9} 0 {period+20.2e-9} {vdd} {3*period+20e-9} {vdd} {3*period+20.2e-9} 0)
rlown lown_src tlow_n 100
vhigh high_src 0 pwl(0 0 {5*period+20e-9} 0 {5*period+20.2e-9} {vdd})
rhigh high_src thigh 100
vhighn highn_src 0 pwl(0 {vdd} {5*period+20e-9} {vdd} {5*period+20.2e-9} 0)
rhighn highn_src thigh_n 100

xclk vdd 0 p1 p1e p2 p1b p1b_n p1eb p1eb_n p2b p2b_n clkbuf
xdut vdd 0 vinp vinn voutp voutn refp refn vcm trim0 trim1 trim2 trim3 trim4
+ tlow tlow tlow thigh thigh thigh tlow_n tlow_n tlow_n thigh_n thigh_n thigh_n
+ p1b p1b_n p1eb p1eb_n p2b p2b_n pelmdac_mdac

* vx moves by about a microvolt a chord, so it is read scaled by 1000 on its own node
evx vx_read 0 xdut.vxp xdut.vxn 1000

.control
save voutp voutn vx_read
let period = 300e-9
tran 0.5n 2.1u 0 0.5n
let vres = v(voutp) - v(voutn)
let vx = v(vx_read) / 1000

* residue and vx 3.5 ns before p2 falls, conversions 1 to 6
let residue = vector(7)
let summing = vector(7)
let missing = 0
let k = 1
while k < 7
  let t_res = (k + 1) * period - 3.5e-9
  let read_res = 1e9
  let read_x = 1e9
  meas tran read_res find vres at=$&t_res
  meas tran read_x find vx at=$&t_res
  if read_res > 1e8 | read_x > 1e8
    let missing = 1
  end
  let residue[k] = read_res
  let summing[k] = read_x
  let k = k + 1
end

* chords: level at the midpoint, gain from the vx step
let k = 0
while k < 3
  let first = 2 * k + 1
  let second = first + 1
  let level = (residue[first] + residue[second]) / 2
  let gain = abs((residue[second] - residue[first]) / (summing[second] - summing[first]))
  let gain_db = 20 * log10(gain)
  echo "chord_level_$&k = $&level"
  echo "chord_gain_db_$&k = $&gain_db"
  let k = k + 1
end

* slew: 10 to 50 % of the steps to -0.8 and +0.8 V, the slower of the two
let from1 = period + 49e-9
let from6 = 6 * period + 49e-9
let fall10 = -1
let fall50 = -1
let rise10 = -1
let rise50 = -1
meas tran fall10 when vres=-0.08 fall=1 td=$&from1
meas tran fall50 when vres=-0.4 fall=1 td=$&from1
meas tran rise10 when vres=0.08 rise=1 td=$&from6
meas tran rise50 when vres=0.4 rise=1 td=$&from6
if fall10 < 0 | fall50 < 0 | rise10 < 0 | rise50 < 0
  let missing = 1
end
let slew = 0.32 / (fall50 - fall10)
if 0.32 / (rise50 - rise10) < slew
  let slew = 0.32 / (rise50 - rise10)
end
echo "slew_v_per_s = $&slew"
if missing > 0
  echo "model_chords: a conversion was not measured"
  echo "chord_level_0 = nan"
end
.endc
.end
