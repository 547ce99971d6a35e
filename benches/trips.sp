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

* each code for 220 ns: rail 30 mV above while the code is applied, then 16 levels 1 mV apart
* from 7.5 mV below to as far above the threshold, then at the threshold
vmon vmon_s 0 pwl(0n 0.8700 30n 0.8700 30.1n 0.87000 60n 0.87000
+ 60.1n 0.83250 70n 0.83250 70.1n 0.83350 80n 0.83350
+ 80.1n 0.83450 90n 0.83450 90.1n 0.83550 100n 0.83550
+ 100.1n 0.83650 110n 0.83650 110.1n 0.83750 120n 0.83750
+ 120.1n 0.83850 130n 0.83850 130.1n 0.83950 140n 0.83950
+ 140.1n 0.84050 150n 0.84050 150.1n 0.84150 160n 0.84150
+ 160.1n 0.84250 170n 0.84250 170.1n 0.84350 180n 0.84350
+ 180.1n 0.84450 190n 0.84450 190.1n 0.84550 200n 0.84550
+ 200.1n 0.84650 210n 0.84650 210.1n 0.84750 220n 0.84750
+ 220.1n 0.84000 250n 0.84000 250.1n 0.89000 280n 0.89000
+ 280.1n 0.85250 290n 0.85250 290.1n 0.85350 300n 0.85350
+ 300.1n 0.85450 310n 0.85450 310.1n 0.85550 320n 0.85550
+ 320.1n 0.85650 330n 0.85650 330.1n 0.85750 340n 0.85750
+ 340.1n 0.85850 350n 0.85850 350.1n 0.85950 360n 0.85950
+ 360.1n 0.86050 370n 0.86050 370.1n 0.86150 380n 0.86150
+ 380.1n 0.86250 390n 0.86250 390.1n 0.86350 400n 0.86350
+ 400.1n 0.86450 410n 0.86450 410.1n 0.86550 420n 0.86550
+ 420.1n 0.86650 430n 0.86650 430.1n 0.86750 440n 0.86750
+ 440.1n 0.86000 470n 0.86000 470.1n 0.91000 500n 0.91000
+ 500.1n 0.87250 510n 0.87250 510.1n 0.87350 520n 0.87350
+ 520.1n 0.87450 530n 0.87450 530.1n 0.87550 540n 0.87550
+ 540.1n 0.87650 550n 0.87650 550.1n 0.87750 560n 0.87750
+ 560.1n 0.87850 570n 0.87850 570.1n 0.87950 580n 0.87950
+ 580.1n 0.88050 590n 0.88050 590.1n 0.88150 600n 0.88150
+ 600.1n 0.88250 610n 0.88250 610.1n 0.88350 620n 0.88350
+ 620.1n 0.88450 630n 0.88450 630.1n 0.88550 640n 0.88550
+ 640.1n 0.88650 650n 0.88650 650.1n 0.88750 660n 0.88750
+ 660.1n 0.88000 690n 0.88000 690.1n 0.93000 720n 0.93000
+ 720.1n 0.89250 730n 0.89250 730.1n 0.89350 740n 0.89350
+ 740.1n 0.89450 750n 0.89450 750.1n 0.89550 760n 0.89550
+ 760.1n 0.89650 770n 0.89650 770.1n 0.89750 780n 0.89750
+ 780.1n 0.89850 790n 0.89850 790.1n 0.89950 800n 0.89950
+ 800.1n 0.90050 810n 0.90050 810.1n 0.90150 820n 0.90150
+ 820.1n 0.90250 830n 0.90250 830.1n 0.90350 840n 0.90350
+ 840.1n 0.90450 850n 0.90450 850.1n 0.90550 860n 0.90550
+ 860.1n 0.90650 870n 0.90650 870.1n 0.90750 880n 0.90750
+ 880.1n 0.90000 910n 0.90000 910.1n 0.95000 940n 0.95000
+ 940.1n 0.91250 950n 0.91250 950.1n 0.91350 960n 0.91350
+ 960.1n 0.91450 970n 0.91450 970.1n 0.91550 980n 0.91550
+ 980.1n 0.91650 990n 0.91650 990.1n 0.91750 1000n 0.91750
+ 1000.1n 0.91850 1010n 0.91850 1010.1n 0.91950 1020n 0.91950
+ 1020.1n 0.92050 1030n 0.92050 1030.1n 0.92150 1040n 0.92150
+ 1040.1n 0.92250 1050n 0.92250 1050.1n 0.92350 1060n 0.92350
+ 1060.1n 0.92450 1070n 0.92450 1070.1n 0.92550 1080n 0.92550
+ 1080.1n 0.92650 1090n 0.92650 1090.1n 0.92750 1100n 0.92750
+ 1100.1n 0.92000 1130n 0.92000 1130.1n 0.97000 1160n 0.97000
+ 1160.1n 0.93250 1170n 0.93250 1170.1n 0.93350 1180n 0.93350
+ 1180.1n 0.93450 1190n 0.93450 1190.1n 0.93550 1200n 0.93550
+ 1200.1n 0.93650 1210n 0.93650 1210.1n 0.93750 1220n 0.93750
+ 1220.1n 0.93850 1230n 0.93850 1230.1n 0.93950 1240n 0.93950
+ 1240.1n 0.94050 1250n 0.94050 1250.1n 0.94150 1260n 0.94150
+ 1260.1n 0.94250 1270n 0.94250 1270.1n 0.94350 1280n 0.94350
+ 1280.1n 0.94450 1290n 0.94450 1290.1n 0.94550 1300n 0.94550
+ 1300.1n 0.94650 1310n 0.94650 1310.1n 0.94750 1320n 0.94750
+ 1320.1n 0.94000 1350n 0.94000 1350.1n 0.99000 1380n 0.99000
+ 1380.1n 0.95250 1390n 0.95250 1390.1n 0.95350 1400n 0.95350
+ 1400.1n 0.95450 1410n 0.95450 1410.1n 0.95550 1420n 0.95550
+ 1420.1n 0.95650 1430n 0.95650 1430.1n 0.95750 1440n 0.95750
+ 1440.1n 0.95850 1450n 0.95850 1450.1n 0.95950 1460n 0.95950
+ 1460.1n 0.96050 1470n 0.96050 1470.1n 0.96150 1480n 0.96150
+ 1480.1n 0.96250 1490n 0.96250 1490.1n 0.96350 1500n 0.96350
+ 1500.1n 0.96450 1510n 0.96450 1510.1n 0.96550 1520n 0.96550
+ 1520.1n 0.96650 1530n 0.96650 1530.1n 0.96750 1540n 0.96750
+ 1540.1n 0.96000 1570n 0.96000 1570.1n 1.01000 1600n 1.01000
+ 1600.1n 0.97250 1610n 0.97250 1610.1n 0.97350 1620n 0.97350
+ 1620.1n 0.97450 1630n 0.97450 1630.1n 0.97550 1640n 0.97550
+ 1640.1n 0.97650 1650n 0.97650 1650.1n 0.97750 1660n 0.97750
+ 1660.1n 0.97850 1670n 0.97850 1670.1n 0.97950 1680n 0.97950
+ 1680.1n 0.98050 1690n 0.98050 1690.1n 0.98150 1700n 0.98150
+ 1700.1n 0.98250 1710n 0.98250 1710.1n 0.98350 1720n 0.98350
+ 1720.1n 0.98450 1730n 0.98450 1730.1n 0.98550 1740n 0.98550
+ 1740.1n 0.98650 1750n 0.98650 1750.1n 0.98750 1760n 0.98750
+ 1760.1n 0.98000 1790n 0.98000 1790.1n 1.03000 1820n 1.03000
+ 1820.1n 0.99250 1830n 0.99250 1830.1n 0.99350 1840n 0.99350
+ 1840.1n 0.99450 1850n 0.99450 1850.1n 0.99550 1860n 0.99550
+ 1860.1n 0.99650 1870n 0.99650 1870.1n 0.99750 1880n 0.99750
+ 1880.1n 0.99850 1890n 0.99850 1890.1n 0.99950 1900n 0.99950
+ 1900.1n 1.00050 1910n 1.00050 1910.1n 1.00150 1920n 1.00150
+ 1920.1n 1.00250 1930n 1.00250 1930.1n 1.00350 1940n 1.00350
+ 1940.1n 1.00450 1950n 1.00450 1950.1n 1.00550 1960n 1.00550
+ 1960.1n 1.00650 1970n 1.00650 1970.1n 1.00750 1980n 1.00750
+ 1980.1n 1.00000 2010n 1.00000 2010.1n 1.05000 2040n 1.05000
+ 2040.1n 1.01250 2050n 1.01250 2050.1n 1.01350 2060n 1.01350
+ 2060.1n 1.01450 2070n 1.01450 2070.1n 1.01550 2080n 1.01550
+ 2080.1n 1.01650 2090n 1.01650 2090.1n 1.01750 2100n 1.01750
+ 2100.1n 1.01850 2110n 1.01850 2110.1n 1.01950 2120n 1.01950
+ 2120.1n 1.02050 2130n 1.02050 2130.1n 1.02150 2140n 1.02150
+ 2140.1n 1.02250 2150n 1.02250 2150.1n 1.02350 2160n 1.02350
+ 2160.1n 1.02450 2170n 1.02450 2170.1n 1.02550 2180n 1.02550
+ 2180.1n 1.02650 2190n 1.02650 2190.1n 1.02750 2200n 1.02750
+ 2200.1n 1.02000 2230n 1.02000 2230.1n 1.07000 2260n 1.07000
+ 2260.1n 1.03250 2270n 1.03250 2270.1n 1.03350 2280n 1.03350
+ 2280.1n 1.03450 2290n 1.03450 2290.1n 1.03550 2300n 1.03550
+ 2300.1n 1.03650 2310n 1.03650 2310.1n 1.03750 2320n 1.03750
+ 2320.1n 1.03850 2330n 1.03850 2330.1n 1.03950 2340n 1.03950
+ 2340.1n 1.04050 2350n 1.04050 2350.1n 1.04150 2360n 1.04150
+ 2360.1n 1.04250 2370n 1.04250 2370.1n 1.04350 2380n 1.04350
+ 2380.1n 1.04450 2390n 1.04450 2390.1n 1.04550 2400n 1.04550
+ 2400.1n 1.04650 2410n 1.04650 2410.1n 1.04750 2420n 1.04750
+ 2420.1n 1.04000 2450n 1.04000 2450.1n 1.09000 2480n 1.09000
+ 2480.1n 1.05250 2490n 1.05250 2490.1n 1.05350 2500n 1.05350
+ 2500.1n 1.05450 2510n 1.05450 2510.1n 1.05550 2520n 1.05550
+ 2520.1n 1.05650 2530n 1.05650 2530.1n 1.05750 2540n 1.05750
+ 2540.1n 1.05850 2550n 1.05850 2550.1n 1.05950 2560n 1.05950
+ 2560.1n 1.06050 2570n 1.06050 2570.1n 1.06150 2580n 1.06150
+ 2580.1n 1.06250 2590n 1.06250 2590.1n 1.06350 2600n 1.06350
+ 2600.1n 1.06450 2610n 1.06450 2610.1n 1.06550 2620n 1.06550
+ 2620.1n 1.06650 2630n 1.06650 2630.1n 1.06750 2640n 1.06750
+ 2640.1n 1.06000 2670n 1.06000 2670.1n 1.11000 2700n 1.11000
+ 2700.1n 1.07250 2710n 1.07250 2710.1n 1.07350 2720n 1.07350
+ 2720.1n 1.07450 2730n 1.07450 2730.1n 1.07550 2740n 1.07550
+ 2740.1n 1.07650 2750n 1.07650 2750.1n 1.07750 2760n 1.07750
+ 2760.1n 1.07850 2770n 1.07850 2770.1n 1.07950 2780n 1.07950
+ 2780.1n 1.08050 2790n 1.08050 2790.1n 1.08150 2800n 1.08150
+ 2800.1n 1.08250 2810n 1.08250 2810.1n 1.08350 2820n 1.08350
+ 2820.1n 1.08450 2830n 1.08450 2830.1n 1.08550 2840n 1.08550
+ 2840.1n 1.08650 2850n 1.08650 2850.1n 1.08750 2860n 1.08750
+ 2860.1n 1.08000 2890n 1.08000 2890.1n 1.13000 2920n 1.13000
+ 2920.1n 1.09250 2930n 1.09250 2930.1n 1.09350 2940n 1.09350
+ 2940.1n 1.09450 2950n 1.09450 2950.1n 1.09550 2960n 1.09550
+ 2960.1n 1.09650 2970n 1.09650 2970.1n 1.09750 2980n 1.09750
+ 2980.1n 1.09850 2990n 1.09850 2990.1n 1.09950 3000n 1.09950
+ 3000.1n 1.10050 3010n 1.10050 3010.1n 1.10150 3020n 1.10150
+ 3020.1n 1.10250 3030n 1.10250 3030.1n 1.10350 3040n 1.10350
+ 3040.1n 1.10450 3050n 1.10450 3050.1n 1.10550 3060n 1.10550
+ 3060.1n 1.10650 3070n 1.10650 3070.1n 1.10750 3080n 1.10750
+ 3080.1n 1.10000 3110n 1.10000 3110.1n 1.15000 3140n 1.15000
+ 3140.1n 1.11250 3150n 1.11250 3150.1n 1.11350 3160n 1.11350
+ 3160.1n 1.11450 3170n 1.11450 3170.1n 1.11550 3180n 1.11550
+ 3180.1n 1.11650 3190n 1.11650 3190.1n 1.11750 3200n 1.11750
+ 3200.1n 1.11850 3210n 1.11850 3210.1n 1.11950 3220n 1.11950
+ 3220.1n 1.12050 3230n 1.12050 3230.1n 1.12150 3240n 1.12150
+ 3240.1n 1.12250 3250n 1.12250 3250.1n 1.12350 3260n 1.12350
+ 3260.1n 1.12450 3270n 1.12450 3270.1n 1.12550 3280n 1.12550
+ 3280.1n 1.12650 3290n 1.12650 3290.1n 1.12750 3300n 1.12750
+ 3300.1n 1.12000 3330n 1.12000 3330.1n 1.17000 3360n 1.17000
+ 3360.1n 1.13250 3370n 1.13250 3370.1n 1.13350 3380n 1.13350
+ 3380.1n 1.13450 3390n 1.13450 3390.1n 1.13550 3400n 1.13550
+ 3400.1n 1.13650 3410n 1.13650 3410.1n 1.13750 3420n 1.13750
+ 3420.1n 1.13850 3430n 1.13850 3430.1n 1.13950 3440n 1.13950
+ 3440.1n 1.14050 3450n 1.14050 3450.1n 1.14150 3460n 1.14150
+ 3460.1n 1.14250 3470n 1.14250 3470.1n 1.14350 3480n 1.14350
+ 3480.1n 1.14450 3490n 1.14450 3490.1n 1.14550 3500n 1.14550
+ 3500.1n 1.14650 3510n 1.14650 3510.1n 1.14750 3520n 1.14750
+ 3520.1n 1.14000)
vpad pad_s 0 0

* pins
vrst rst_n_s 0 pwl(0 0 22n 0 22.1n {vddd})
vcode0 code0_s 0 pwl(0n 0 250n 0 250.1n {vddd} 470n {vddd}
+ 470.1n 0 690n 0 690.1n {vddd} 910n {vddd}
+ 910.1n 0 1130n 0 1130.1n {vddd} 1350n {vddd}
+ 1350.1n 0 1570n 0 1570.1n {vddd} 1790n {vddd}
+ 1790.1n 0 2010n 0 2010.1n {vddd} 2230n {vddd}
+ 2230.1n 0 2450n 0 2450.1n {vddd} 2670n {vddd}
+ 2670.1n 0 2890n 0 2890.1n {vddd} 3110n {vddd}
+ 3110.1n 0 3330n 0 3330.1n {vddd})
vcode1 code1_s 0 pwl(0n 0 470n 0 470.1n {vddd} 910n {vddd}
+ 910.1n 0 1350n 0 1350.1n {vddd} 1790n {vddd}
+ 1790.1n 0 2230n 0 2230.1n {vddd} 2670n {vddd}
+ 2670.1n 0 3110n 0 3110.1n {vddd})
vcode2 code2_s 0 pwl(0n 0 910n 0 910.1n {vddd} 1790n {vddd}
+ 1790.1n 0 2670n 0 2670.1n {vddd})
vcode3 code3_s 0 pwl(0n 0 1790n 0 1790.1n {vddd})
vtest test_s 0 0
vazdis az_dis_s 0 0

xdut vdda vddd 0 vmon pad vref ibias clk rst_n code0 code1 code2 code3 test az_dis flag dec prodaz

* The co-simulator reports an error, which voids the run, when the solver takes back a
* step across a digital event, as it did at reltol=1e-4. Each trip is read from a
* staircase of decisions 1 mV apart, far coarser than the default tolerance.
.option reltol=1e-3
.tran 100p 3550n
.include $ROOT/benches/record.spice
.end
