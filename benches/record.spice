* PRODAZ channel record
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdda)
let aza = v(xdut.aza_i)
let testsel = v(xdut.testsel)
let sel0 = v(xdut.sel0)
let sel1 = v(xdut.sel1)
let sel2 = v(xdut.sel2)
let sel3 = v(xdut.sel3)
let sel4 = v(xdut.sel4)
let sel5 = v(xdut.sel5)
let sel6 = v(xdut.sel6)
let sel7 = v(xdut.sel7)
let sel8 = v(xdut.sel8)
let sel9 = v(xdut.sel9)
let sel10 = v(xdut.sel10)
let sel11 = v(xdut.sel11)
let sel12 = v(xdut.sel12)
let sel13 = v(xdut.sel13)
let sel14 = v(xdut.sel14)
let sel15 = v(xdut.sel15)
let vmon = v(vmon)
let pad = v(pad)
let dec = v(dec)
let flag = v(flag)
let gp = v(xdut.xanalog.xcore.gp)
let gn = v(xdut.xanalog.xcore.gn)
let out = v(xdut.xanalog.xcore.op) - v(xdut.xanalog.xcore.on)
let bp = v(xdut.xanalog.xcore.bp)
let bn = v(xdut.xanalog.xcore.bn)
let vref = v(vref)
wrdata record.txt vdd aza testsel sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vmon pad dec flag gp gn out bp bn vref
.endc
