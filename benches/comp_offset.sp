comparator offset at the +5vr/8 threshold

vsup vdd 0 {vdd}

* references through their buffer resistance, ladder as in the sub-adc
vrefp refp_src 0 1.3
rrefp refp_src refp 50
vrefn refn_src 0 0.5
rrefn refn_src refn 50
xladder refp refn 0 tap3 tap5 tap7 tap9 tap11 tap13 ladder

* differential input around vcm through the source impedance
vinp inp_src 0 1.15
rinp inp_src vinp 100
vinn inn_src 0 0.65
rinn inn_src vinn 100

* p1e at 10 MHz with 200 ps edges, inverted by a kit inverter into clk
vp1e p1e 0 pulse({vdd} 0 7.5n 200p 200p 52.3n 100n)
xinvn clk p1e 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp clk p1e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
cclk clk 0 20f

xdut vdd 0 vinp vinn tap13 tap3 clk q qb comparator

* gates of four sw_dac cells and their wiring
cq q 0 40f
cqb qb 0 40f

.control
save v(q) v(qb)
let ideal = 0.5
let lo = ideal - 0.064
let hi = ideal + 0.064
let step = 0
while step < 11
  let mid = (lo + hi) / 2
  let vp = 0.9 + mid / 2
  let vn = 0.9 - mid / 2
  alter @vinp[dc] = $&vp
  alter @vinn[dc] = $&vn
  tran 50p 130n
  let last = length(v(q)) - 1
  let qend = v(q)[last]
  let qbend = v(qb)[last]
  if qend > qbend
    let hi = mid
  else
    let lo = mid
  end
  destroy tran1
  let step = step + 1
end
let offset = ((lo + hi) / 2 - ideal) * 1000
echo "offset_mv = $&offset"
.endc
.end
