capacitances of the parallel array at the core's pins in phase 2, with the main array's weights
.param vcm_out=0.9 vres=0
.include ../spice/amp_phase2.spice
.include ../spice/par_fixture.spice

* gate coupling reads: the copy's vy and output gates held through 1 f, the gate current read on its source
cgreadp xcore.gpp greadp 1e-18
cgreadn xcore.gpn greadn 1e-18
vgreadp greadp 0 dc 0 ac 0
vgreadn greadn 0 dc 0 ac 0
cyreadp xcore.vyp 0 1e-18
cyreadn xcore.vyn 0 1e-18

.control
let omega = 2*pi*1e6

* main array, side p: units, flipping cf, slice and the trim msb through the bridge
foreach plate 1 2 3 4 5 6 f x t
  alter vfmp{$plate} ac = 1
  ac lin 1 1e6 1e6
  let c = imag(i(vfmxp))/omega
  set c{$plate} = "$&c"
  alter vfmp{$plate} ac = 0
  destroy all
end
let cu_main = ($c1 + $c2 + $c3 + $c4 + $c5 + $c6)/6
let cfb_main = $cf + $ct
let gain_main = (6*cu_main + $cf + $cx)/cfb_main
let weight_main = cu_main/cfb_main
set weight_main = "$&weight_main"
let cu_main_ff = cu_main*1e15
let cfb_main_ff = cfb_main*1e15
echo "main: unit $&cu_main_ff ff, feedback $&cfb_main_ff ff, sampled over feedback $&gain_main"

set gp_min = 100
set gp_max = 0
set ratio_min = 100
set ratio_max = 0
foreach level 0 0.8
  alterparam vres = $level
  reset
  op
  let k = 1
  foreach source $fixture_sources
    set node = $fixture_nodes[$&k]
    alter $source dc = v($node)
    let k = k + 1
  end
  destroy all

  foreach side p n
    foreach plate 1 2 3 4 5 6 f x o
      alter vf{$side}{$plate} ac = 1
      ac lin 1 1e6 1e6
      let c = imag(i(vfx2{$side}))/omega
      set c{$plate} = "$&c"
      alter vf{$side}{$plate} ac = 0
      destroy all
    end
    alter vfx2{$side} ac = 1
    ac lin 1 1e6 1e6
    let ctot = -imag(i(vfx2{$side}))/omega
    set ctot = "$&ctot"
    alter vfx2{$side} ac = 0
    destroy all

    alter cgread{$side} = 1
    alter cyread{$side} = 1
    alter vf{$side}o ac = 1
    ac lin 1 1e6 1e6
    let gate_ff = imag(i(vgread{$side}))/omega*1e15
    set gate_ff = "$&gate_ff"
    alter vf{$side}o ac = 0
    alter cgread{$side} = 1e-18
    alter cyread{$side} = 1e-18
    destroy all

    let ctot = $ctot

    let cdac = ($c1 + $c2 + $c3 + $c4 + $c5 + $c6)/6
    let cfb = $cf + $co
    let gp = (6*cdac + $cx + $cf)/cfb
    let ratio = (cdac/cfb)/$weight_main
    let target = gp/4
    let beta = cfb/ctot
    let unit_ff = cdac*1e15
    let bf_ff = $cf*1e15
    let bx_ff = $cx*1e15
    let out_ff = $co*1e15
    let total_ff = ctot*1e15
    echo "level $level side $side: unit $&unit_ff ff, bf $&bf_ff ff, bx $&bx_ff ff, vout $&out_ff ff, vx2 total $&total_ff ff"
    echo "level $level side $side: gp $&gp, beta $&beta, weight ratio $&ratio against gp/4 $&target"
    echo "level $level side $side: gate to output $gate_ff ff in all, device and wiring"
    if gp < $gp_min
      set gp_min = "$&gp"
    end
    if gp > $gp_max
      set gp_max = "$&gp"
    end
    if ratio < $ratio_min
      set ratio_min = "$&ratio"
    end
    if ratio > $ratio_max
      set ratio_max = "$&ratio"
    end
    destroy all
  end
end
echo "gp_min = $gp_min"
echo "gp_max = $gp_max"
echo "weight_ratio_min = $ratio_min"
echo "weight_ratio_max = $ratio_max"
.endc
.end
