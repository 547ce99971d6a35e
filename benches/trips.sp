* PRODAZ trip points of all 16 codes in one transient
* Written by benches/gen_trips.py; edit the script, not this deck.
.include $ROOT/spice/core.spice
.include $ROOT/spice/prodaz.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/benches/harness.spice

* supplies
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
vref vref_s 0 1.05

* each code for 110 ns: rail 30 mV above while the code is applied, then 3 mV below and above, then at the threshold
vmon vmon_s 0 pwl(0n 0.8700 30n 0.8700 30.1n 0.8700 70n 0.8700
+ 70.1n 0.8370 90n 0.8370 90.1n 0.8430 110n 0.8430
+ 110.1n 0.8400 140n 0.8400 140.1n 0.8900 180n 0.8900
+ 180.1n 0.8570 200n 0.8570 200.1n 0.8630 220n 0.8630
+ 220.1n 0.8600 250n 0.8600 250.1n 0.9100 290n 0.9100
+ 290.1n 0.8770 310n 0.8770 310.1n 0.8830 330n 0.8830
+ 330.1n 0.8800 360n 0.8800 360.1n 0.9300 400n 0.9300
+ 400.1n 0.8970 420n 0.8970 420.1n 0.9030 440n 0.9030
+ 440.1n 0.9000 470n 0.9000 470.1n 0.9500 510n 0.9500
+ 510.1n 0.9170 530n 0.9170 530.1n 0.9230 550n 0.9230
+ 550.1n 0.9200 580n 0.9200 580.1n 0.9700 620n 0.9700
+ 620.1n 0.9370 640n 0.9370 640.1n 0.9430 660n 0.9430
+ 660.1n 0.9400 690n 0.9400 690.1n 0.9900 730n 0.9900
+ 730.1n 0.9570 750n 0.9570 750.1n 0.9630 770n 0.9630
+ 770.1n 0.9600 800n 0.9600 800.1n 1.0100 840n 1.0100
+ 840.1n 0.9770 860n 0.9770 860.1n 0.9830 880n 0.9830
+ 880.1n 0.9800 910n 0.9800 910.1n 1.0300 950n 1.0300
+ 950.1n 0.9970 970n 0.9970 970.1n 1.0030 990n 1.0030
+ 990.1n 1.0000 1020n 1.0000 1020.1n 1.0500 1060n 1.0500
+ 1060.1n 1.0170 1080n 1.0170 1080.1n 1.0230 1100n 1.0230
+ 1100.1n 1.0200 1130n 1.0200 1130.1n 1.0700 1170n 1.0700
+ 1170.1n 1.0370 1190n 1.0370 1190.1n 1.0430 1210n 1.0430
+ 1210.1n 1.0400 1240n 1.0400 1240.1n 1.0900 1280n 1.0900
+ 1280.1n 1.0570 1300n 1.0570 1300.1n 1.0630 1320n 1.0630
+ 1320.1n 1.0600 1350n 1.0600 1350.1n 1.1100 1390n 1.1100
+ 1390.1n 1.0770 1410n 1.0770 1410.1n 1.0830 1430n 1.0830
+ 1430.1n 1.0800 1460n 1.0800 1460.1n 1.1300 1500n 1.1300
+ 1500.1n 1.0970 1520n 1.0970 1520.1n 1.1030 1540n 1.1030
+ 1540.1n 1.1000 1570n 1.1000 1570.1n 1.1500 1610n 1.1500
+ 1610.1n 1.1170 1630n 1.1170 1630.1n 1.1230 1650n 1.1230
+ 1650.1n 1.1200 1680n 1.1200 1680.1n 1.1700 1720n 1.1700
+ 1720.1n 1.1370 1740n 1.1370 1740.1n 1.1430 1760n 1.1430
+ 1760.1n 1.1400)
vpad pad_s 0 0

* pins
vrst rst_n_s 0 pwl(0 0 22n 0 22.1n {vddd})
vcode0 code0_s 0 pwl(0n 0 140n 0 140.1n {vddd} 250n {vddd}
+ 250.1n 0 360n 0 360.1n {vddd} 470n {vddd}
+ 470.1n 0 580n 0 580.1n {vddd} 690n {vddd}
+ 690.1n 0 800n 0 800.1n {vddd} 910n {vddd}
+ 910.1n 0 1020n 0 1020.1n {vddd} 1130n {vddd}
+ 1130.1n 0 1240n 0 1240.1n {vddd} 1350n {vddd}
+ 1350.1n 0 1460n 0 1460.1n {vddd} 1570n {vddd}
+ 1570.1n 0 1680n 0 1680.1n {vddd})
vcode1 code1_s 0 pwl(0n 0 250n 0 250.1n {vddd} 470n {vddd}
+ 470.1n 0 690n 0 690.1n {vddd} 910n {vddd}
+ 910.1n 0 1130n 0 1130.1n {vddd} 1350n {vddd}
+ 1350.1n 0 1570n 0 1570.1n {vddd})
vcode2 code2_s 0 pwl(0n 0 470n 0 470.1n {vddd} 910n {vddd}
+ 910.1n 0 1350n 0 1350.1n {vddd})
vcode3 code3_s 0 pwl(0n 0 910n 0 910.1n {vddd})
vtest test_s 0 0
vazdis az_dis_s 0 0

xdut vdda vddd 0 vmon pad vref ibias clk rst_n code0 code1 code2 code3 test az_dis flag dec prodaz

* The co-simulator reports an error, which voids the run, when the solver takes back a
* step across a digital event, as it did at reltol=1e-4. The trip comes from the preamp
* output at 3 mV either side, where the default tolerance is well inside the 6 mV limit.
.option reltol=1e-3
.tran 100p 1790n
.include $ROOT/benches/record.spice
.end
