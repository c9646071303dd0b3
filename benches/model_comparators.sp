trip points of the six comparators of one sample, for the model
* each comparator has its own input source and is bisected on its own, all six in one transient a step

vsup vdd 0 {vdd}

* references through their buffer resistance, one ladder as in the sub-adc
vrefp refp_src 0 1.3
rrefp refp_src refp 50
vrefn refn_src 0 0.5
rrefn refn_src refn 50
xladder refp refn 0 tap3 tap5 tap7 tap9 tap11 tap13 ladder

* p1e at 10 MHz with 200 ps edges, inverted by a kit inverter into clk
vp1e p1e 0 pulse({vdd} 0 7.5n 200p 200p 52.3n 100n)
xinvn clk p1e 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinvp clk p1e vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
cclk clk 0 60f

* comparator 0
vinp0 inp0 0 0.9
rinp0 inp0 vinp0 100
vinn0 inn0 0 0.9
rinn0 inn0 vinn0 100
xcmp0 vdd 0 vinp0 vinn0 tap3 tap13 clk q0 qb0 comparator
cq0 q0 0 40f
cqb0 qb0 0 40f

* comparator 1
vinp1 inp1 0 0.9
rinp1 inp1 vinp1 100
vinn1 inn1 0 0.9
rinn1 inn1 vinn1 100
xcmp1 vdd 0 vinp1 vinn1 tap5 tap11 clk q1 qb1 comparator
cq1 q1 0 40f
cqb1 qb1 0 40f

* comparator 2
vinp2 inp2 0 0.9
rinp2 inp2 vinp2 100
vinn2 inn2 0 0.9
rinn2 inn2 vinn2 100
xcmp2 vdd 0 vinp2 vinn2 tap7 tap9 clk q2 qb2 comparator
cq2 q2 0 40f
cqb2 qb2 0 40f

* comparator 3
vinp3 inp3 0 0.9
rinp3 inp3 vinp3 100
vinn3 inn3 0 0.9
rinn3 inn3 vinn3 100
xcmp3 vdd 0 vinp3 vinn3 tap9 tap7 clk q3 qb3 comparator
cq3 q3 0 40f
cqb3 qb3 0 40f

* comparator 4
vinp4 inp4 0 0.9
rinp4 inp4 vinp4 100
vinn4 inn4 0 0.9
rinn4 inn4 vinn4 100
xcmp4 vdd 0 vinp4 vinn4 tap11 tap5 clk q4 qb4 comparator
cq4 q4 0 40f
cqb4 qb4 0 40f

* comparator 5
vinp5 inp5 0 0.9
rinp5 inp5 vinp5 100
vinn5 inn5 0 0.9
rinn5 inn5 vinn5 100
xcmp5 vdd 0 vinp5 vinn5 tap13 tap3 clk q5 qb5 comparator
cq5 q5 0 40f
cqb5 qb5 0 40f

.control
save q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5
let ideal = vector(6)
let low = vector(6)
let high = vector(6)
let k = 0
while k < 6
  let ideal[k] = (2 * k - 5) / 8 * 0.8
  let low[k] = ideal[k] - 0.128
  let high[k] = ideal[k] + 0.128
  let k = k + 1
end

* eight halvings of a 256 mV window, wider than the redundancy, leave a 1 mV bin, against a redundancy
* of 100 mV; at fast_hot sample 1, twelve halvings put all six trip points in the same bins
let step = 0
while step < 8
  let middle = (low + high) / 2
  foreach index 0 1 2 3 4 5
    let vp = 0.9 + middle[$index] / 2
    let vn = 0.9 - middle[$index] / 2
    alter @vinp{$index}[dc] = $&vp
    alter @vinn{$index}[dc] = $&vn
  end
  tran 50p 130n
  let last = length(v(q0)) - 1
  foreach index 0 1 2 3 4 5
    let decision = v(q$index)[last] - v(qb$index)[last]
    if decision > 0
      let high[$index] = middle[$index]
    else
      let low[$index] = middle[$index]
    end
  end
  destroy tran1
  let step = step + 1
end

* a trip point at the edge of the window is not a measurement
let k = 0
while k < 6
  let offset = (low[k] + high[k]) / 2 - ideal[k]
  if abs(offset) > 0.1275
    echo "model_comparators: comparator $&k trips outside the window"
    let offset = 1e30
  end
  echo "comp_offset_$&k = $&offset"
  let k = k + 1
end
.endc
.end
