* PRODAZ droop flag, steps at three phases and a flagged-to-above change
.include $ROOT/spice/prodaz.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/benches/harness.spice

* threshold of the code under test and the rail 20 mV either side
.param above = {0.86 + 0.02*code}
.param below = {0.82 + 0.02*code}
.param bit0 = {vddd*(code - 2*floor(code/2))}
.param bit1 = {vddd*(floor(code/2) - 2*floor(code/4))}
.param bit2 = {vddd*(floor(code/4) - 2*floor(code/8))}
.param bit3 = {vddd*floor(code/8)}
* code 15 drops to code 0; code 0 enters test mode with the pad above
.param padafter = {code < 0.5 ? 0.875*above : 0}
.param testafter = {code < 0.5 ? vddd : 0}

* supplies
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
vref vref_s 0 1.05

* rail steps 20 mV down at three phases of the 10 ns grid, each followed by a recovery
vmon vmon_s 0 pwl(0 {above} 83.8n {above} 83.9n {below} 140n {below} 140.1n {above}
+ 206n {above} 206.1n {below} 260n {below} 260.1n {above} 329n {above} 329.1n {below})
vpad pad_s 0 pwl(0 0 375.6n 0 376.1n {padafter})

* pins: reset release, then the flagged-to-above change at 380.6 ns. The pins move between
* CLK edges and apart from the pad's step, because a solver step taken back across a
* co-simulator event voids the run ("time reversal" at slow, code 0).
vrst rst_n_s 0 pwl(0 0 22n 0 22.1n {vddd})
vcode0 code0_s 0 pwl(0 {bit0} 380.6n {bit0} 380.7n 0)
vcode1 code1_s 0 pwl(0 {bit1} 380.6n {bit1} 380.7n 0)
vcode2 code2_s 0 pwl(0 {bit2} 380.6n {bit2} 380.7n 0)
vcode3 code3_s 0 pwl(0 {bit3} 380.6n {bit3} 380.7n 0)
vtest test_s 0 pwl(0 0 380.6n 0 380.7n {testafter})
vazdis az_dis_s 0 0

xdut vdda vddd 0 vmon pad vref ibias clk rst_n code0 code1 code2 code3 test az_dis flag dec prodaz

* The rail sits 20 mV or more from every threshold here, so the default tolerance is kept
* for speed in place of the trip searches' 1e-4.
.option reltol=1e-3
.tran 100p 460n
.include $ROOT/benches/record.spice
.end
