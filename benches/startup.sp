bias generator start-up on fast and slow supply ramps

* running reference on a steady supply
vref vddref 0 {vdd}
xref vddref 0 ampref cmref bias_gen
vmref ampref ampref_d 0
xnref ampref_d ampref_d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref cmref cmref 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(xref.vbn)=0.7 v(xref.vbp)=0.6

* 1 us ramp
vfast fastsrc 0 pwl(0 0 1u {vdd})
rfast fastsrc vddfast 1
xfast vddfast 0 ampfast cmfast bias_gen
vmfast ampfast ampfast_d 0
xnfast ampfast_d ampfast_d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcfast cmfast cmfast 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 100 us ramp
vslow slowsrc 0 pwl(0 0 100u {vdd})
rslow slowsrc vddslow 1
xslow vddslow 0 ampslow cmslow bias_gen
vmslow ampslow ampslow_d 0
xnslow ampslow_d ampslow_d 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcslow cmslow cmslow 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vmref) i(vmfast) i(vmslow)
op
let iref = i(vmref)
if iref < 1e-6
  let iref = 1e-6
end
set irefval = "$&iref"
echo "running reference $&iref A"

tran 20n 130u uic
let iref = $irefval
let tstop = 130

* the slow ramp is timed from the moment the supply reaches its final value
let badfast = abs(i(vmfast) - iref) / iref gt 0.02
let badslow = abs(i(vmslow) - iref) / iref gt 0.02
let fast = vecmax(badfast * time) * 1e6
let slow = vecmax(badslow * time) * 1e6 - 100
if slow < 0
  let slow = 0
end
let last = length(time) - 1
if badfast[last] > 0
  let fast = tstop
end
if badslow[last] > 0
  let slow = tstop
end
echo "fast_us = $&fast"
echo "slow_us = $&slow"
let settle = fast
if slow > fast
  let settle = slow
end
echo "settle_us = $&settle"
.endc
.end
