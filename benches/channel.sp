* PRODAZ whole channel, scripted sequence
.include $ROOT/spice/prodaz.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/benches/harness.spice

* supplies
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
vref vref_s 0 1.05

* rail: code 7 above and below, code 0 above, below and deep droop, code 15 with the rail at
* 0 V, 1.32 V, below and above, test mode at code 0, raw offset at code 7, then 1.32 V at code 0
vmon vmon_s 0 pwl(0 1.00 80n 1.00 81n 0.96 140n 0.96 141n 0.86 200n 0.86 201n 0.82
+ 260n 0.82 261n 0.60 320n 0.60 321n 0 380n 0 381n 1.32 440n 1.32 441n 1.12 500n 1.12 501n 1.16
+ 680n 1.16 681n 1.00 740n 1.00 741n 0.96 800n 0.96 801n 1.32)
vpad pad_s 0 pwl(0 0 560n 0 561n 0.7525 620n 0.7525 621n 0.7175 680n 0.7175 681n 0)

* pins: reset release, codes 7, 0, 15, 0, 7, 0, test and raw-offset windows
vrst rst_n_s 0 pwl(0 0 22n 0 22.1n {vddd})
vcode0 code0_s 0 pwl(0 {vddd} 140n {vddd} 140.1n 0 320n 0 320.1n {vddd} 560n {vddd} 560.1n 0 680n 0 680.1n {vddd} 800n {vddd} 800.1n 0)
vcode1 code1_s 0 pwl(0 {vddd} 140n {vddd} 140.1n 0 320n 0 320.1n {vddd} 560n {vddd} 560.1n 0 680n 0 680.1n {vddd} 800n {vddd} 800.1n 0)
vcode2 code2_s 0 pwl(0 {vddd} 140n {vddd} 140.1n 0 320n 0 320.1n {vddd} 560n {vddd} 560.1n 0 680n 0 680.1n {vddd} 800n {vddd} 800.1n 0)
vcode3 code3_s 0 pwl(0 0 320n 0 320.1n {vddd} 560n {vddd} 560.1n 0)
vtest test_s 0 pwl(0 0 560n 0 560.1n {vddd} 680n {vddd} 680.1n 0)
vazdis az_dis_s 0 pwl(0 0 680n 0 680.1n {vddd} 800n {vddd} 800.1n 0)

xdut vdda vddd 0 vmon pad vref ibias clk rst_n code0 code1 code2 code3 test az_dis flag dec prodaz

* The rail sits 20 mV or more from every threshold here, so the default tolerance is kept
* for speed in place of the trip searches' 1e-4.
.option reltol=1e-3
.tran 100p 920n
.include $ROOT/benches/record.spice
.end
