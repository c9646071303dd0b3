pelmdac stage at 10 MS/s: full-scale steps, every code, 50 mV either side of every threshold
.include ../spice/pelmdac.spice
.include ../trim/typical.spice

.param period=100n cycles=16 hold=250n
.include clocks.spice

* differential input through 50 ohm, changed 50 ns into each amplify phase
* the threshold pairs sit 50 mV either side of each threshold, so they straddle the trip point for any
* comparator offset up to 50 mV and stay 150 mV clear of the neighbouring thresholds
vinp_src inp_src 0 pwl(0 0.5 50n 0.5 51n 1.175 150n 1.175 151n 0.625 250n 0.625 251n 1.125 350n
+ 1.125 351n 0.675 450n 0.675 451n 1.075 550n 1.075 551n 0.725 650n 0.725 651n 1.025 750n 1.025 751n
+ 0.775 850n 0.775 851n 0.975 950n 0.975 951n 0.825 1050n 0.825 1051n 0.925 1150n 0.925 1151n 0.875
+ 1250n 0.875 1251n 1.25 1350n 1.25 1351n 0.55 1450n 0.55 1451n 0.5 1550n 0.5 1551n 1.3)
rinp inp_src vinp 50
vinn_src inn_src 0 pwl(0 1.3 50n 1.3 51n 0.625 150n 0.625 151n 1.175 250n 1.175 251n 0.675 350n
+ 0.675 351n 1.125 450n 1.125 451n 0.725 550n 0.725 551n 1.075 650n 1.075 651n 0.775 750n 0.775 751n
+ 1.025 850n 1.025 851n 0.825 950n 0.825 951n 0.975 1050n 0.975 1051n 0.875 1150n 0.875 1151n 0.925
+ 1250n 0.925 1251n 0.55 1350n 0.55 1351n 1.25 1450n 1.25 1451n 1.3 1550n 1.3 1551n 0.5)
rinn inn_src vinn 50

xdut vdd 0 vinp vinn voutp voutn refp refn vcm p1 p1e p2 trim0 trim1 trim2 trim3 trim4
+ t0 t1 t2 t3 t4 t5 pelmdac

.control
save vdd vinp vinn voutp voutn refp refn t0 t1 t2 t3 t4 t5 v(xdut.xmdac.xamp.vyp) v(xdut.xmdac.xamp.vyn)
+ v(xdut.xmdac.xamp.gpp) v(xdut.xmdac.xamp.gpn) v(xdut.xmdac.xamp.vx2p) v(xdut.xmdac.xamp.vx2n) i(vsupply)
tran 0.5n 1900n 0 0.25n

* supply power, printed only when both measures ran
let supply_avg = 1
let vdd_avg = 0
meas tran supply_avg avg i(vsupply) from=100n to=1600n
meas tran vdd_avg avg v(vdd) from=100n to=1600n
if supply_avg < 0 & vdd_avg > 0
  let power_mw = -supply_avg * vdd_avg * 1000
  echo "power_mw = $&power_mw"
else
  echo "stage: supply power not measured"
end

linearize vinp vinn voutp voutn refp refn t0 t1 t2 t3 t4 t5 v(xdut.xmdac.xamp.vyp) v(xdut.xmdac.xamp.vyn)
+ v(xdut.xmdac.xamp.gpp) v(xdut.xmdac.xamp.gpn) v(xdut.xmdac.xamp.vx2p) v(xdut.xmdac.xamp.vx2n)
set wr_singlescale
set wr_vecnames
wrdata stage.txt vinp vinn voutp voutn refp refn t0 t1 t2 t3 t4 t5 v(xdut.xmdac.xamp.vyp) v(xdut.xmdac.xamp.vyn)
+ v(xdut.xmdac.xamp.gpp) v(xdut.xmdac.xamp.gpn) v(xdut.xmdac.xamp.vx2p) v(xdut.xmdac.xamp.vx2n)
.endc
.end
