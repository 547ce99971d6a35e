* PRODAZ start-up, rail above and below from power-up, and the pins before VDDA
.include $ROOT/spice/core.spice
.include $ROOT/spice/prodaz.spice
.include $ROOT/spice/sequencer.spice

* supplies ramp in 30 ns, the rail and reference follow, reset is released at 100 ns
vdda vdda_s 0 pwl(0 0 10n 0 40n {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 10n 0 40n {vddd})
rddd vddd_s vddd 0.5
vref vref_s 0 pwl(0 0 40n 0 60n 1.05)
rref vref_s vref 10
vclk clk_s 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clk_s clk 50
vrst rst_n_s 0 pwl(0 0 100n 0 100.1n {vddd})
rrst rst_n_s rst_n 100
vlow low 0 0
vhigh high_s 0 pwl(0 0 10n 0 40n {vddd})
rhigh high_s high 100

* rail 20 mV above code 0
vabove above_s 0 pwl(0 0 40n 0 60n 0.86)
rabove above_s vmon_above 5
ibias_above vdda ibias_above 10u
xabove vdda vddd 0 vmon_above low vref ibias_above clk rst_n low low low low low low flag_above dec_above prodaz
cflag_above flag_above 0 20f

* rail 20 mV below code 15, CODE held at 15 through reset
vbelow below_s 0 pwl(0 0 40n 0 60n 1.12)
rbelow below_s vmon_below 5
ibias_below vdda ibias_below 10u
xbelow vdda vddd 0 vmon_below low vref ibias_below clk rst_n high high high high low low flag_below dec_below prodaz
cflag_below flag_below 0 20f

* analog channel with the rail and reference up while VDDA and VDDD are still 0
vdead dead 0 0
vref_early ref_early 0 1.05
vmon_early mon_early 0 1.32
xearly mon_early dead ref_early dead dead dead dead dead dead
+ dead dead dead dead dead dead dead dead dead dead dead dead dead dead dead dead
+ dead dead_dec dead dead dead prodaz_analog

* The rail sits 20 mV or more from every threshold here, so the default tolerance is kept
* for speed in place of the trip searches' 1e-4.
.option reltol=1e-3
.tran 100p 200n
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdda)
let rst_n = v(rst_n)
let flag = v(flag_above)
wrdata startup_above.txt vdd rst_n flag
let flag = v(flag_below)
wrdata startup_below.txt vdd rst_n flag
meas tran injected_vref avg i(vref_early) from=10n to=200n
meas tran injected_vmon avg i(vmon_early) from=10n to=200n
let injected = -(injected_vref + injected_vmon) * 1e6
echo "injected_ua = $&injected"
.endc
.end
