capacitance table of the main array for the model, plate by plate, in phase 2
* every plate and both inner nodes of each side sit on a source at the phase-2 common mode;
* one source at a time carries 1 V of ac, and the currents into the x and bridge sources give the couplings

vsup vdd 0 {vdd}
vcmi cmi 0 0.9
vcm cm 0 0.9

* phase 2: resets open, trim at code 16
vlo lo 0 0
vhi hi 0 {vdd}
xtopp vdd 0 px cmi lo hi sw_top
xtopn vdd 0 nx cmi lo hi sw_top
xtrim vdd 0 cm cm cm cmi lo lo lo lo hi lo hi pb nb ptb0 ptb1 ptb2 ptb3 ptb4 ntb0 ntb1 ntb2 ntb3 ntb4 sw_trim

xarray px pb1 pb2 pb3 pb4 pb5 pb6 pbf pbx pb ptb0 ptb1 ptb2 ptb3 ptb4 nx nb1 nb2 nb3 nb4 nb5 nb6 nbf nbx nb ntb0 ntb1 ntb2 ntb3 ntb4 mdac_array

* side p
vpx px 0 dc 0.9 ac 0
vpb pb 0 dc 0.9 ac 0
vpb1 pb1 0 dc 0.9 ac 0
vpb2 pb2 0 dc 0.9 ac 0
vpb3 pb3 0 dc 0.9 ac 0
vpb4 pb4 0 dc 0.9 ac 0
vpb5 pb5 0 dc 0.9 ac 0
vpb6 pb6 0 dc 0.9 ac 0
vpbf pbf 0 dc 0.9 ac 0
vpbx pbx 0 dc 0.9 ac 0
vptb0 ptb0 0 dc 0.9 ac 0
vptb1 ptb1 0 dc 0.9 ac 0
vptb2 ptb2 0 dc 0.9 ac 0
vptb3 ptb3 0 dc 0.9 ac 0
vptb4 ptb4 0 dc 0.9 ac 0

* side n
vnx nx 0 dc 0.9 ac 0
vnb nb 0 dc 0.9 ac 0
vnb1 nb1 0 dc 0.9 ac 0
vnb2 nb2 0 dc 0.9 ac 0
vnb3 nb3 0 dc 0.9 ac 0
vnb4 nb4 0 dc 0.9 ac 0
vnb5 nb5 0 dc 0.9 ac 0
vnb6 nb6 0 dc 0.9 ac 0
vnbf nbf 0 dc 0.9 ac 0
vnbx nbx 0 dc 0.9 ac 0
vntb0 ntb0 0 dc 0.9 ac 0
vntb1 ntb1 0 dc 0.9 ac 0
vntb2 ntb2 0 dc 0.9 ac 0
vntb3 ntb3 0 dc 0.9 ac 0
vntb4 ntb4 0 dc 0.9 ac 0

.control
let omega = 2 * pi * 1e6
foreach drive vpx vpb vpb1 vpb2 vpb3 vpb4 vpb5 vpb6 vpbf vpbx vptb0 vptb1 vptb2 vptb3 vptb4 vnx vnb vnb1 vnb2 vnb3 vnb4 vnb5 vnb6 vnbf vnbx vntb0 vntb1 vntb2 vntb3 vntb4
  alter $drive ac = 1
  ac lin 1 1e6 1e6
  let px = imag(i(vpx)) / omega
  let pb = imag(i(vpb)) / omega
  let nx = imag(i(vnx)) / omega
  let nb = imag(i(vnb)) / omega
  echo "coupling $drive px $&px pb $&pb nx $&nx nb $&nb"
  alter $drive ac = 0
  destroy all
end
.endc
.end
