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

* each code for 80 ns: rail 30 mV above while the code is applied, then 3 mV below and above
vmon vmon_s 0 pwl(0n 0.8700 30n 0.8700 30.1n 0.8700 70n 0.8700
+ 70.1n 0.8370 90n 0.8370 90.1n 0.8430 110n 0.8430
+ 110.1n 0.8900 150n 0.8900 150.1n 0.8570 170n 0.8570
+ 170.1n 0.8630 190n 0.8630 190.1n 0.9100 230n 0.9100
+ 230.1n 0.8770 250n 0.8770 250.1n 0.8830 270n 0.8830
+ 270.1n 0.9300 310n 0.9300 310.1n 0.8970 330n 0.8970
+ 330.1n 0.9030 350n 0.9030 350.1n 0.9500 390n 0.9500
+ 390.1n 0.9170 410n 0.9170 410.1n 0.9230 430n 0.9230
+ 430.1n 0.9700 470n 0.9700 470.1n 0.9370 490n 0.9370
+ 490.1n 0.9430 510n 0.9430 510.1n 0.9900 550n 0.9900
+ 550.1n 0.9570 570n 0.9570 570.1n 0.9630 590n 0.9630
+ 590.1n 1.0100 630n 1.0100 630.1n 0.9770 650n 0.9770
+ 650.1n 0.9830 670n 0.9830 670.1n 1.0300 710n 1.0300
+ 710.1n 0.9970 730n 0.9970 730.1n 1.0030 750n 1.0030
+ 750.1n 1.0500 790n 1.0500 790.1n 1.0170 810n 1.0170
+ 810.1n 1.0230 830n 1.0230 830.1n 1.0700 870n 1.0700
+ 870.1n 1.0370 890n 1.0370 890.1n 1.0430 910n 1.0430
+ 910.1n 1.0900 950n 1.0900 950.1n 1.0570 970n 1.0570
+ 970.1n 1.0630 990n 1.0630 990.1n 1.1100 1030n 1.1100
+ 1030.1n 1.0770 1050n 1.0770 1050.1n 1.0830 1070n 1.0830
+ 1070.1n 1.1300 1110n 1.1300 1110.1n 1.0970 1130n 1.0970
+ 1130.1n 1.1030 1150n 1.1030 1150.1n 1.1500 1190n 1.1500
+ 1190.1n 1.1170 1210n 1.1170 1210.1n 1.1230 1230n 1.1230
+ 1230.1n 1.1700 1270n 1.1700 1270.1n 1.1370 1290n 1.1370
+ 1290.1n 1.1430)
vpad pad_s 0 0

* pins
vrst rst_n_s 0 pwl(0 0 22n 0 22.1n {vddd})
vcode0 code0_s 0 pwl(0n 0 110n 0 110.1n {vddd} 190n {vddd}
+ 190.1n 0 270n 0 270.1n {vddd} 350n {vddd}
+ 350.1n 0 430n 0 430.1n {vddd} 510n {vddd}
+ 510.1n 0 590n 0 590.1n {vddd} 670n {vddd}
+ 670.1n 0 750n 0 750.1n {vddd} 830n {vddd}
+ 830.1n 0 910n 0 910.1n {vddd} 990n {vddd}
+ 990.1n 0 1070n 0 1070.1n {vddd} 1150n {vddd}
+ 1150.1n 0 1230n 0 1230.1n {vddd})
vcode1 code1_s 0 pwl(0n 0 190n 0 190.1n {vddd} 350n {vddd}
+ 350.1n 0 510n 0 510.1n {vddd} 670n {vddd}
+ 670.1n 0 830n 0 830.1n {vddd} 990n {vddd}
+ 990.1n 0 1150n 0 1150.1n {vddd})
vcode2 code2_s 0 pwl(0n 0 350n 0 350.1n {vddd} 670n {vddd}
+ 670.1n 0 990n 0 990.1n {vddd})
vcode3 code3_s 0 pwl(0n 0 670n 0 670.1n {vddd})
vtest test_s 0 0
vazdis az_dis_s 0 0

xdut vdda vddd 0 vmon pad vref ibias clk rst_n code0 code1 code2 code3 test az_dis flag dec prodaz

* The co-simulator reports an error, which voids the run, when the solver takes back a
* step across a digital event, as it did at reltol=1e-4. The trip comes from the preamp
* output at 3 mV either side, where the default tolerance is well inside the 6 mV limit.
.option reltol=1e-3
.tran 100p 1310n
.include $ROOT/benches/record.spice
.end
