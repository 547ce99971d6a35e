* PRODAZ power at 100 MHz, sequencer as standard-cell transistors
.include $ROOT/spice/prodaz.spice
.include $ROOT/build/synth/sequencer.spice
.include $ROOT/benches/harness.spice

* supplies, each measured on its own source
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_s 0 1.05

* rail 20 mV above code 7, deciding every cycle
vmon vmon_s 0 1.00
vpad pad_s 0 0
vrst rst_n_s 0 pwl(0 0 22n 0 22.1n {vddd})
vcode0 code0_s 0 {vddd}
vcode1 code1_s 0 {vddd}
vcode2 code2_s 0 {vddd}
vcode3 code3_s 0 0
vtest test_s 0 0
vazdis az_dis_s 0 0

xdut vdda vddd 0 vmon pad vref ibias clk rst_n code0 code1 code2 code3 test az_dis flag dec prodaz_gates

* The rail sits 20 mV or more from every threshold here, so the default tolerance is kept
* for speed in place of the trip searches' 1e-4.
.option reltol=1e-3
.tran 100p 180n
.control
run
meas tran analog avg i(vdda) from=80n to=180n
meas tran digital avg i(vddd) from=80n to=180n
meas tran divider avg i(vmon) from=80n to=180n
meas tran ladder avg i(vref) from=80n to=180n
meas tran vdda_v avg v(vdda) from=80n to=180n
meas tran vddd_v avg v(vddd) from=80n to=180n
meas tran vmon_v avg v(vmon_s) from=80n to=180n
meas tran vref_v avg v(vref_s) from=80n to=180n
let analog_uw = -analog * vdda_v * 1e6
let digital_uw = -digital * vddd_v * 1e6
let divider_uw = -divider * vmon_v * 1e6
let ladder_uw = -ladder * vref_v * 1e6
let power_uw = analog_uw + digital_uw + divider_uw + ladder_uw
echo "analog_uw = $&analog_uw"
echo "digital_uw = $&digital_uw"
echo "divider_uw = $&divider_uw"
echo "ladder_uw = $&ladder_uw"
echo "power_uw = $&power_uw"
.endc
.end
