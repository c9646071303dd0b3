pelmdac stage at 10 MS/s: full-scale steps, every code, 1 mV either side of every threshold
.include ../spice/pelmdac.spice
.include ../trim/typical.spice

.param period=100n cycles=14 hold=250n
.include clocks.spice

* differential input through 50 ohm, changed 50 ns into each amplify phase
vinp_src inp_src 0 pwl(0 0.5 50n 0.5 51n 1.1505 150n 1.1505 151n 0.6495 250n 0.6495 251n 1.1495
+ 350n 1.1495 351n 0.6505 450n 0.6505 451n 1.0505 550n 1.0505 551n 0.7495 650n 0.7495 651n 1.0495
+ 750n 1.0495 751n 0.7505 850n 0.7505 851n 0.9505 950n 0.9505 951n 0.8495 1050n 0.8495 1051n 0.9495
+ 1150n 0.9495 1151n 0.8505 1250n 0.8505 1251n 0.5 1350n 0.5 1351n 1.3)
rinp inp_src vinp 50
vinn_src inn_src 0 pwl(0 1.3 50n 1.3 51n 0.6495 150n 0.6495 151n 1.1505 250n 1.1505 251n 0.6505
+ 350n 0.6505 351n 1.1495 450n 1.1495 451n 0.7495 550n 0.7495 551n 1.0505 650n 1.0505 651n 0.7505
+ 750n 0.7505 751n 1.0495 850n 1.0495 851n 0.8495 950n 0.8495 951n 0.9505 1050n 0.9505 1051n 0.8505
+ 1150n 0.8505 1151n 0.9495 1250n 0.9495 1251n 1.3 1350n 1.3 1351n 0.5)
rinn inn_src vinn 50

xdut vdd 0 vinp vinn voutp voutn refp refn vcm p1 p1e p2 trim0 trim1 trim2 trim3 trim4
+ t0 t1 t2 t3 t4 t5 pelmdac

.control
save vdd vinp vinn voutp voutn t0 t1 t2 t3 t4 t5 v(xdut.xamp.vyp) v(xdut.xamp.vyn) i(vsupply)
tran 0.5n 1700n 0 0.25n
meas tran supply_avg avg i(vsupply) from=100n to=1400n
meas tran vdd_avg avg v(vdd) from=100n to=1400n
let power_mw = -supply_avg * vdd_avg * 1000
echo "power_mw = $&power_mw"
linearize vinp vinn voutp voutn t0 t1 t2 t3 t4 t5 v(xdut.xamp.vyp) v(xdut.xamp.vyn)
set wr_singlescale
set wr_vecnames
wrdata stage.txt vinp vinn voutp voutn t0 t1 t2 t3 t4 t5 v(xdut.xamp.vyp) v(xdut.xamp.vyn)
.endc
.end
