whole-stage start-up on fast and slow supply ramps, clocks held in phase 1
.include ../spice/pelmdac.spice
.include startup_stage.spice

* running values: a copy on a steady supply
vref refsrc 0 {vdd}
rref refsrc vddref 1
xref vddref startup_stage start=1
.nodeset v(xref.xdut.xmdac.xbias.vbn)=0.7 v(xref.xdut.xmdac.xbias.vbp)=0.6

* 1 us ramp
vfast fastsrc 0 pwl(0 0 1u {vdd})
rfast fastsrc vddfast 1
xfast vddfast startup_stage ramp=1u

* 100 us ramp
vslow slowsrc 0 pwl(0 0 100u {vdd})
rslow slowsrc vddslow 1
xslow vddslow startup_stage ramp=100u

.control
* bias nodes of every self-biased loop, and the device currents of bias_gen's outputs and the tail copy
set nodes = ( iamp icm vcmi vy_ref vcmc vbpl vbpc1 vbpc2 vbnc1 vbnc2 vbp_out vbn_out vbn_casc )
set devices = ( xampb.xmbd xcmfb.xmcd xampb.xmbl )

foreach c xref xfast xslow
  foreach n $nodes
    save v({$c}.xdut.xmdac.{$n})
  end
  foreach d $devices
    save @m.{$c}.xdut.xmdac.{$d}.msky130_fd_pr__nfet_01v8[id]
  end
end

* running values from the steady copy, in list order: nodes, then devices
op
set running = $curplot
let i_bias = @m.xref.xdut.xmdac.xampb.xmbd.msky130_fd_pr__nfet_01v8[id]
echo "running iamp current $&i_bias A"
let running_ok = (i_bias gt 3e-6) * (i_bias lt 30e-6)
let count = 0
foreach n $nodes $devices
  let count = count + 1
end
let refs = vector(count)
let k = 0
foreach n $nodes
  let refs[k] = v(xref.xdut.xmdac.{$n})
  let k = k + 1
end
foreach d $devices
  let refs[k] = @m.xref.xdut.xmdac.{$d}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end

* the steady copy is switched off for the transient, where it would only repeat a step power-up
alter vref dc=0
tran 100n 130u uic
let refs = {$running}.refs
let running_ok = {$running}.running_ok
let tstop = 130
let last = length(time) - 1
if time[last] < 129.9e-6
  echo "startup: transient stopped at $&time[last] s"
  let running_ok = 0
end

* a quantity is settled once it stays within 5 mV (voltages) or 2% (currents) of its running value
* each time is the last moment it was outside, from t = 0 for the fast ramp and from the end of the slow one
let worst = vector(2) * 0
let ci = 0
foreach c xfast xslow
  let start = ci * 100
  let k = 0
  foreach n $nodes
    let q = v({$c}.xdut.xmdac.{$n})
    let bad = abs(q - refs[k]) gt 5e-3
    let t = max(vecmax(bad * time) * 1e6 - start, 0)
    if bad[last] > 0
      let t = tstop
    end
    let worst[ci] = max(worst[ci], t)
    echo "$c $n settles at $&t us"
    let k = k + 1
  end
  foreach d $devices
    let q = @m.{$c}.xdut.xmdac.{$d}.msky130_fd_pr__nfet_01v8[id]
    let bad = abs(q - refs[k]) gt 0.02 * abs(refs[k])
    let t = max(vecmax(bad * time) * 1e6 - start, 0)
    if bad[last] > 0
      let t = tstop
    end
    let worst[ci] = max(worst[ci], t)
    echo "$c $d current settles at $&t us"
    let k = k + 1
  end
  let ci = ci + 1
end

if running_ok = 0
  echo "startup: the steady copy is not running, so no running value exists"
  let worst[0] = tstop
  let worst[1] = tstop
end
let fast = worst[0]
let slow = worst[1]
echo "fast_us = $&fast"
echo "slow_us = $&slow"
let settle = max(fast, slow)
echo "settle_us = $&settle"
.endc
.end
