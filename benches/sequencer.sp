Sequencer alone in co-simulation: phase edges and flag filter
.include $ROOT/spice/sequencer.spice
.param vdd=1.2 vddd=1.2

* Supply the logic
Vddd vddd 0 {vddd}

* Drive the 400 MHz clock
* Rising edges cross mid-supply at 0.525 ns + k x 2.5 ns.
Vclk clk_source 0 PULSE(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
Rclk clk_source clk 50
Cclk clk 0 5f

* Drive the control pins
* RST_N is released at 41 ns with CODE = 15 held. CODE drops to 0 at 120 ns
* and rises to 9 at 200 ns. AZ_DIS rises at 300 ns and TEST at 360 ns.
Vrst_n rst_n_source 0 PWL(0 0 41n 0 41.05n {vdd})
Vcode0 code0_source 0 PWL(0 {vdd} 120n {vdd} 120.05n 0 200n 0 200.05n {vdd})
Vcode1 code1_source 0 PWL(0 {vdd} 120n {vdd} 120.05n 0)
Vcode2 code2_source 0 PWL(0 {vdd} 120n {vdd} 120.05n 0)
Vcode3 code3_source 0 PWL(0 {vdd} 120n {vdd} 120.05n 0 200n 0 200.05n {vdd})
Vtest test_source 0 PWL(0 0 360n 0 360.05n {vdd})
Vaz_dis az_dis_source 0 PWL(0 0 300n 0 300.05n {vdd})
Rrst_n rst_n_source rst_n 50
Rcode0 code0_source code0 50
Rcode1 code1_source code1 50
Rcode2 code2_source code2 50
Rcode3 code3_source code3 50
Rtest test_source test 50
Raz_dis az_dis_source az_dis 50

* Drive the decision
* The rail reads below throughout except one above decision from 261.1 ns to
* 271.1 ns. Its edges sit 0.6 ns after a rising CLK edge, away from every capture.
Vdec_in dec_in_source 0 PWL(0 {vdd} 261.1n {vdd} 261.15n 0 271.1n 0 271.15n {vdd})
Rdec_in dec_in_source dec_in 50

Xsequencer clk rst_n code0 code1 code2 code3 test az_dis dec_in fb fix aza cmp rst
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ testsel flag dec vddd 0 sequencer

.control
save v(vddd) v(clk) v(fb) v(fix) v(aza) v(cmp) v(rst) v(sel0) v(sel9) v(sel15) v(testsel) v(flag) v(dec)
tran 5p 400n
let half = v(vddd)[0] / 2
echo "sequencer: threshold $&half V"

* Read the phases held by reset
echo "sequencer: reset levels"
meas tran fb_reset find v(fb) at=30n
meas tran aza_reset find v(aza) at=30n
meas tran rst_reset find v(rst) at=30n
meas tran cmp_reset find v(cmp) at=30n
meas tran flag_reset find v(flag) at=30n

* Time one cycle in feedback mode
echo "sequencer: phase table"
meas tran cycle_start when v(aza)=$&half rise=1 td=100n
meas tran fb_rise_at when v(fb)=$&half rise=1 td=99n
meas tran fb_fall_at when v(fb)=$&half fall=1 td=$&cycle_start
meas tran aza_fall_at when v(aza)=$&half fall=1 td=$&cycle_start
meas tran cmp_rise_at when v(cmp)=$&half rise=1 td=$&cycle_start
meas tran rst_fall_at when v(rst)=$&half fall=1 td=$&cycle_start
meas tran cmp_fall_at when v(cmp)=$&half fall=1 td=$&cycle_start
let next_after = cycle_start + 1n
meas tran next_start when v(aza)=$&half rise=1 td=$&next_after
let fb_rise_ns = (fb_rise_at - cycle_start) * 1e9
let fb_fall_ns = (fb_fall_at - cycle_start) * 1e9
let aza_fall_ns = (aza_fall_at - cycle_start) * 1e9
let cmp_rise_ns = (cmp_rise_at - cycle_start) * 1e9
let rst_fall_ns = (rst_fall_at - cycle_start) * 1e9
let cmp_fall_ns = (cmp_fall_at - cycle_start) * 1e9
let cycle_ns = (next_start - cycle_start) * 1e9
print fb_rise_ns fb_fall_ns aza_fall_ns cmp_rise_ns rst_fall_ns cmp_fall_ns cycle_ns

* Time the fixed-bias phase
echo "sequencer: fixed-bias phase"
meas tran fix_start when v(aza)=$&half rise=1 td=340n
meas tran fix_fall_at when v(fix)=$&half fall=1 td=$&fix_start
meas tran fb_fixed_max max v(fb) from=330n to=400n
let fix_fall_ns = (fix_fall_at - fix_start) * 1e9
print fix_fall_ns fb_fixed_max

* Check that AZA and CMP never overlap
let overlap = v(aza) * v(cmp) / (v(vddd)[0] * v(vddd)[0])
meas tran aza_cmp_overlap max overlap from=45n to=400n
print aza_cmp_overlap

* Time the capture of the above decision
echo "sequencer: decision capture"
meas tran dec_fall_at when v(dec)=$&half fall=1 td=250n
let capture_cycle = dec_fall_at - 10n
meas tran capture_start when v(aza)=$&half rise=1 td=$&capture_cycle
let dec_capture_ns = (dec_fall_at - capture_start) * 1e9
print dec_capture_ns

* Follow FLAG through release, code changes and one above decision
echo "sequencer: flag filter"
meas tran flag_up_at when v(flag)=$&half rise=1 td=41n
meas tran flag_cleared_at when v(flag)=$&half fall=1 td=120n
meas tran flag_back_at when v(flag)=$&half rise=1 td=120n
meas tran flag_raise_min min v(flag) from=195n to=260n
meas tran flag_above_at when v(flag)=$&half fall=1 td=250n
meas tran flag_again_at when v(flag)=$&half rise=1 td=272n
meas tran flag_mode_at when v(flag)=$&half fall=1 td=300n
let flag_release_ns = flag_up_at * 1e9 - 41.025
let flag_lower_clear_ns = flag_cleared_at * 1e9 - 120.025
let flag_lower_back_ns = (flag_back_at - flag_cleared_at) * 1e9
let flag_raise_held = flag_raise_min / v(vddd)[0]
let flag_above_clear_ns = flag_above_at * 1e9 - 261.125
let flag_above_back_ns = flag_again_at * 1e9 - 271.125
let flag_mode_clear_ns = flag_mode_at * 1e9 - 300.025
print flag_release_ns flag_lower_clear_ns flag_lower_back_ns flag_raise_held
print flag_above_clear_ns flag_above_back_ns flag_mode_clear_ns

* Read the tap and test selects
echo "sequencer: selects"
meas tran sel15_reset find v(sel15) at=40n
meas tran sel0_lowered find v(sel0) at=190n
meas tran sel9_raised find v(sel9) at=250n
meas tran sel15_raised find v(sel15) at=250n
meas tran testsel_end find v(testsel) at=399n
print sel15_reset sel0_lowered sel9_raised sel15_raised testsel_end
.endc

.end
