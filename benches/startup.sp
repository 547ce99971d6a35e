* PRODAZ start-up: power-up with the rail above, then a power cycle with the rail below
.include $ROOT/spice/prodaz.spice
.include $ROOT/build/synth/sequencer.spice
.include $ROOT/benches/harness.spice

* The sequencer runs as its gate netlist on the standard cells' transistors, powered by VDDD,
* so its flops power up as the cells do.
* First power-up: supplies ramp in 30 ns, CLK starts at 50 ns, rail 20 mV above code 0, reset
* released at 100 ns.
* Power cycle: reset at 200 ns, CLK stopped at 205 ns, everything off by 240 ns, CODE = 15 set
* while the supplies are down and held through reset, supplies back by 290 ns, CLK again from
* 300 ns, rail 20 mV below code 15, release at 350 ns.
vdda vdda_s 0 pwl(0 0 10n 0 40n {vdd} 210n {vdd} 240n 0 260n 0 290n {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 10n 0 40n {vddd} 210n {vddd} 240n 0 260n 0 290n {vddd})
rddd vddd_s vddd 0.5
vmon vmon_s 0 pwl(0 0 40n 0 60n 0.86 200n 0.86 210n 0 290n 0 310n 1.12)
vref vref_s 0 pwl(0 0 40n 0 60n 1.05 200n 1.05 210n 0 290n 0 310n 1.05)
vpad pad_s 0 0
vrst rst_n_s 0 pwl(0 0 100n 0 100.1n {vddd} 200n {vddd} 200.1n 0 350n 0 350.1n {vddd})
vcode0 code0_s 0 pwl(0 0 250n 0 250.1n {vddd})
vcode1 code1_s 0 pwl(0 0 250n 0 250.1n {vddd})
vcode2 code2_s 0 pwl(0 0 250n 0 250.1n {vddd})
vcode3 code3_s 0 pwl(0 0 250n 0 250.1n {vddd})
vtest test_s 0 0
vazdis az_dis_s 0 0

* Bench clock that runs only while the supplies are up, in place of the harness's free-running one
vclock clock_raw 0 pulse(0 1 0 50p 50p 1.2n 2.5n)
vclock_enable clock_enable 0 pwl(0 0 50n 0 50.1n 1 205n 1 205.1n 0 300n 0 300.1n 1)
bclock clock_s 0 v = v(clock_raw) * v(clock_enable) * {vddd}
rclock clock_s clock 50

xdut vdda vddd 0 vmon pad vref ibias clock rst_n code0 code1 code2 code3 test az_dis flag dec prodaz_gates

* Analog channel with the rail and reference up while VDDA and VDDD are still 0
vdead dead 0 0
vref_early ref_early 0 1.05
vmon_early mon_early 0 1.32
xearly mon_early dead ref_early dead dead dead dead dead dead
+ dead dead dead dead dead dead dead dead dead dead dead dead dead dead dead dead
+ dead dead_dec dead dead dead prodaz_analog

* The rail sits 20 mV from the threshold here, so the default tolerance is kept for speed
* in place of the trip searches' 1e-4.
.option reltol=1e-3
.tran 100p 420n
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdda)
let rst_n = v(rst_n)
let flag = v(flag)
wrdata startup.txt vdd rst_n flag
meas tran injected_vref avg i(vref_early) from=10n to=420n
meas tran injected_vmon avg i(vmon_early) from=10n to=420n
let injected = -(injected_vref + injected_vmon) * 1e6
echo "injected_ua = $&injected"
.endc
.end
