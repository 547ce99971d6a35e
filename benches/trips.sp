* PRODAZ trip points of all 16 codes in one transient
* Written by benches/gen_trips.py; edit the script, not this deck.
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
vmon vmon_s 0 pwl(0n 0.8700 34.4n 0.8700 34.5n 0.87000 64.4n 0.87000
+ 64.5n 0.83250 74.4n 0.83250 74.5n 0.83350 84.4n 0.83350
+ 84.5n 0.83450 94.4n 0.83450 94.5n 0.83550 104.4n 0.83550
+ 104.5n 0.83650 114.4n 0.83650 114.5n 0.83750 124.4n 0.83750
+ 124.5n 0.83850 134.4n 0.83850 134.5n 0.83950 144.4n 0.83950
+ 144.5n 0.84050 154.4n 0.84050 154.5n 0.84150 164.4n 0.84150
+ 164.5n 0.84250 174.4n 0.84250 174.5n 0.84350 184.4n 0.84350
+ 184.5n 0.84450 194.4n 0.84450 194.5n 0.84550 204.4n 0.84550
+ 204.5n 0.84650 214.4n 0.84650 214.5n 0.84750 224.4n 0.84750
+ 224.5n 0.84000 254.4n 0.84000 254.5n 0.89000 284.4n 0.89000
+ 284.5n 0.85250 294.4n 0.85250 294.5n 0.85350 304.4n 0.85350
+ 304.5n 0.85450 314.4n 0.85450 314.5n 0.85550 324.4n 0.85550
+ 324.5n 0.85650 334.4n 0.85650 334.5n 0.85750 344.4n 0.85750
+ 344.5n 0.85850 354.4n 0.85850 354.5n 0.85950 364.4n 0.85950
+ 364.5n 0.86050 374.4n 0.86050 374.5n 0.86150 384.4n 0.86150
+ 384.5n 0.86250 394.4n 0.86250 394.5n 0.86350 404.4n 0.86350
+ 404.5n 0.86450 414.4n 0.86450 414.5n 0.86550 424.4n 0.86550
+ 424.5n 0.86650 434.4n 0.86650 434.5n 0.86750 444.4n 0.86750
+ 444.5n 0.86000 474.4n 0.86000 474.5n 0.91000 504.4n 0.91000
+ 504.5n 0.87250 514.4n 0.87250 514.5n 0.87350 524.4n 0.87350
+ 524.5n 0.87450 534.4n 0.87450 534.5n 0.87550 544.4n 0.87550
+ 544.5n 0.87650 554.4n 0.87650 554.5n 0.87750 564.4n 0.87750
+ 564.5n 0.87850 574.4n 0.87850 574.5n 0.87950 584.4n 0.87950
+ 584.5n 0.88050 594.4n 0.88050 594.5n 0.88150 604.4n 0.88150
+ 604.5n 0.88250 614.4n 0.88250 614.5n 0.88350 624.4n 0.88350
+ 624.5n 0.88450 634.4n 0.88450 634.5n 0.88550 644.4n 0.88550
+ 644.5n 0.88650 654.4n 0.88650 654.5n 0.88750 664.4n 0.88750
+ 664.5n 0.88000 694.4n 0.88000 694.5n 0.93000 724.4n 0.93000
+ 724.5n 0.89250 734.4n 0.89250 734.5n 0.89350 744.4n 0.89350
+ 744.5n 0.89450 754.4n 0.89450 754.5n 0.89550 764.4n 0.89550
+ 764.5n 0.89650 774.4n 0.89650 774.5n 0.89750 784.4n 0.89750
+ 784.5n 0.89850 794.4n 0.89850 794.5n 0.89950 804.4n 0.89950
+ 804.5n 0.90050 814.4n 0.90050 814.5n 0.90150 824.4n 0.90150
+ 824.5n 0.90250 834.4n 0.90250 834.5n 0.90350 844.4n 0.90350
+ 844.5n 0.90450 854.4n 0.90450 854.5n 0.90550 864.4n 0.90550
+ 864.5n 0.90650 874.4n 0.90650 874.5n 0.90750 884.4n 0.90750
+ 884.5n 0.90000 914.4n 0.90000 914.5n 0.95000 944.4n 0.95000
+ 944.5n 0.91250 954.4n 0.91250 954.5n 0.91350 964.4n 0.91350
+ 964.5n 0.91450 974.4n 0.91450 974.5n 0.91550 984.4n 0.91550
+ 984.5n 0.91650 994.4n 0.91650 994.5n 0.91750 1004.4n 0.91750
+ 1004.5n 0.91850 1014.4n 0.91850 1014.5n 0.91950 1024.4n 0.91950
+ 1024.5n 0.92050 1034.4n 0.92050 1034.5n 0.92150 1044.4n 0.92150
+ 1044.5n 0.92250 1054.4n 0.92250 1054.5n 0.92350 1064.4n 0.92350
+ 1064.5n 0.92450 1074.4n 0.92450 1074.5n 0.92550 1084.4n 0.92550
+ 1084.5n 0.92650 1094.4n 0.92650 1094.5n 0.92750 1104.4n 0.92750
+ 1104.5n 0.92000 1134.4n 0.92000 1134.5n 0.97000 1164.4n 0.97000
+ 1164.5n 0.93250 1174.4n 0.93250 1174.5n 0.93350 1184.4n 0.93350
+ 1184.5n 0.93450 1194.4n 0.93450 1194.5n 0.93550 1204.4n 0.93550
+ 1204.5n 0.93650 1214.4n 0.93650 1214.5n 0.93750 1224.4n 0.93750
+ 1224.5n 0.93850 1234.4n 0.93850 1234.5n 0.93950 1244.4n 0.93950
+ 1244.5n 0.94050 1254.4n 0.94050 1254.5n 0.94150 1264.4n 0.94150
+ 1264.5n 0.94250 1274.4n 0.94250 1274.5n 0.94350 1284.4n 0.94350
+ 1284.5n 0.94450 1294.4n 0.94450 1294.5n 0.94550 1304.4n 0.94550
+ 1304.5n 0.94650 1314.4n 0.94650 1314.5n 0.94750 1324.4n 0.94750
+ 1324.5n 0.94000 1354.4n 0.94000 1354.5n 0.99000 1384.4n 0.99000
+ 1384.5n 0.95250 1394.4n 0.95250 1394.5n 0.95350 1404.4n 0.95350
+ 1404.5n 0.95450 1414.4n 0.95450 1414.5n 0.95550 1424.4n 0.95550
+ 1424.5n 0.95650 1434.4n 0.95650 1434.5n 0.95750 1444.4n 0.95750
+ 1444.5n 0.95850 1454.4n 0.95850 1454.5n 0.95950 1464.4n 0.95950
+ 1464.5n 0.96050 1474.4n 0.96050 1474.5n 0.96150 1484.4n 0.96150
+ 1484.5n 0.96250 1494.4n 0.96250 1494.5n 0.96350 1504.4n 0.96350
+ 1504.5n 0.96450 1514.4n 0.96450 1514.5n 0.96550 1524.4n 0.96550
+ 1524.5n 0.96650 1534.4n 0.96650 1534.5n 0.96750 1544.4n 0.96750
+ 1544.5n 0.96000 1574.4n 0.96000 1574.5n 1.01000 1604.4n 1.01000
+ 1604.5n 0.97250 1614.4n 0.97250 1614.5n 0.97350 1624.4n 0.97350
+ 1624.5n 0.97450 1634.4n 0.97450 1634.5n 0.97550 1644.4n 0.97550
+ 1644.5n 0.97650 1654.4n 0.97650 1654.5n 0.97750 1664.4n 0.97750
+ 1664.5n 0.97850 1674.4n 0.97850 1674.5n 0.97950 1684.4n 0.97950
+ 1684.5n 0.98050 1694.4n 0.98050 1694.5n 0.98150 1704.4n 0.98150
+ 1704.5n 0.98250 1714.4n 0.98250 1714.5n 0.98350 1724.4n 0.98350
+ 1724.5n 0.98450 1734.4n 0.98450 1734.5n 0.98550 1744.4n 0.98550
+ 1744.5n 0.98650 1754.4n 0.98650 1754.5n 0.98750 1764.4n 0.98750
+ 1764.5n 0.98000 1794.4n 0.98000 1794.5n 1.03000 1824.4n 1.03000
+ 1824.5n 0.99250 1834.4n 0.99250 1834.5n 0.99350 1844.4n 0.99350
+ 1844.5n 0.99450 1854.4n 0.99450 1854.5n 0.99550 1864.4n 0.99550
+ 1864.5n 0.99650 1874.4n 0.99650 1874.5n 0.99750 1884.4n 0.99750
+ 1884.5n 0.99850 1894.4n 0.99850 1894.5n 0.99950 1904.4n 0.99950
+ 1904.5n 1.00050 1914.4n 1.00050 1914.5n 1.00150 1924.4n 1.00150
+ 1924.5n 1.00250 1934.4n 1.00250 1934.5n 1.00350 1944.4n 1.00350
+ 1944.5n 1.00450 1954.4n 1.00450 1954.5n 1.00550 1964.4n 1.00550
+ 1964.5n 1.00650 1974.4n 1.00650 1974.5n 1.00750 1984.4n 1.00750
+ 1984.5n 1.00000 2014.4n 1.00000 2014.5n 1.05000 2044.4n 1.05000
+ 2044.5n 1.01250 2054.4n 1.01250 2054.5n 1.01350 2064.4n 1.01350
+ 2064.5n 1.01450 2074.4n 1.01450 2074.5n 1.01550 2084.4n 1.01550
+ 2084.5n 1.01650 2094.4n 1.01650 2094.5n 1.01750 2104.4n 1.01750
+ 2104.5n 1.01850 2114.4n 1.01850 2114.5n 1.01950 2124.4n 1.01950
+ 2124.5n 1.02050 2134.4n 1.02050 2134.5n 1.02150 2144.4n 1.02150
+ 2144.5n 1.02250 2154.4n 1.02250 2154.5n 1.02350 2164.4n 1.02350
+ 2164.5n 1.02450 2174.4n 1.02450 2174.5n 1.02550 2184.4n 1.02550
+ 2184.5n 1.02650 2194.4n 1.02650 2194.5n 1.02750 2204.4n 1.02750
+ 2204.5n 1.02000 2234.4n 1.02000 2234.5n 1.07000 2264.4n 1.07000
+ 2264.5n 1.03250 2274.4n 1.03250 2274.5n 1.03350 2284.4n 1.03350
+ 2284.5n 1.03450 2294.4n 1.03450 2294.5n 1.03550 2304.4n 1.03550
+ 2304.5n 1.03650 2314.4n 1.03650 2314.5n 1.03750 2324.4n 1.03750
+ 2324.5n 1.03850 2334.4n 1.03850 2334.5n 1.03950 2344.4n 1.03950
+ 2344.5n 1.04050 2354.4n 1.04050 2354.5n 1.04150 2364.4n 1.04150
+ 2364.5n 1.04250 2374.4n 1.04250 2374.5n 1.04350 2384.4n 1.04350
+ 2384.5n 1.04450 2394.4n 1.04450 2394.5n 1.04550 2404.4n 1.04550
+ 2404.5n 1.04650 2414.4n 1.04650 2414.5n 1.04750 2424.4n 1.04750
+ 2424.5n 1.04000 2454.4n 1.04000 2454.5n 1.09000 2484.4n 1.09000
+ 2484.5n 1.05250 2494.4n 1.05250 2494.5n 1.05350 2504.4n 1.05350
+ 2504.5n 1.05450 2514.4n 1.05450 2514.5n 1.05550 2524.4n 1.05550
+ 2524.5n 1.05650 2534.4n 1.05650 2534.5n 1.05750 2544.4n 1.05750
+ 2544.5n 1.05850 2554.4n 1.05850 2554.5n 1.05950 2564.4n 1.05950
+ 2564.5n 1.06050 2574.4n 1.06050 2574.5n 1.06150 2584.4n 1.06150
+ 2584.5n 1.06250 2594.4n 1.06250 2594.5n 1.06350 2604.4n 1.06350
+ 2604.5n 1.06450 2614.4n 1.06450 2614.5n 1.06550 2624.4n 1.06550
+ 2624.5n 1.06650 2634.4n 1.06650 2634.5n 1.06750 2644.4n 1.06750
+ 2644.5n 1.06000 2674.4n 1.06000 2674.5n 1.11000 2704.4n 1.11000
+ 2704.5n 1.07250 2714.4n 1.07250 2714.5n 1.07350 2724.4n 1.07350
+ 2724.5n 1.07450 2734.4n 1.07450 2734.5n 1.07550 2744.4n 1.07550
+ 2744.5n 1.07650 2754.4n 1.07650 2754.5n 1.07750 2764.4n 1.07750
+ 2764.5n 1.07850 2774.4n 1.07850 2774.5n 1.07950 2784.4n 1.07950
+ 2784.5n 1.08050 2794.4n 1.08050 2794.5n 1.08150 2804.4n 1.08150
+ 2804.5n 1.08250 2814.4n 1.08250 2814.5n 1.08350 2824.4n 1.08350
+ 2824.5n 1.08450 2834.4n 1.08450 2834.5n 1.08550 2844.4n 1.08550
+ 2844.5n 1.08650 2854.4n 1.08650 2854.5n 1.08750 2864.4n 1.08750
+ 2864.5n 1.08000 2894.4n 1.08000 2894.5n 1.13000 2924.4n 1.13000
+ 2924.5n 1.09250 2934.4n 1.09250 2934.5n 1.09350 2944.4n 1.09350
+ 2944.5n 1.09450 2954.4n 1.09450 2954.5n 1.09550 2964.4n 1.09550
+ 2964.5n 1.09650 2974.4n 1.09650 2974.5n 1.09750 2984.4n 1.09750
+ 2984.5n 1.09850 2994.4n 1.09850 2994.5n 1.09950 3004.4n 1.09950
+ 3004.5n 1.10050 3014.4n 1.10050 3014.5n 1.10150 3024.4n 1.10150
+ 3024.5n 1.10250 3034.4n 1.10250 3034.5n 1.10350 3044.4n 1.10350
+ 3044.5n 1.10450 3054.4n 1.10450 3054.5n 1.10550 3064.4n 1.10550
+ 3064.5n 1.10650 3074.4n 1.10650 3074.5n 1.10750 3084.4n 1.10750
+ 3084.5n 1.10000 3114.4n 1.10000 3114.5n 1.15000 3144.4n 1.15000
+ 3144.5n 1.11250 3154.4n 1.11250 3154.5n 1.11350 3164.4n 1.11350
+ 3164.5n 1.11450 3174.4n 1.11450 3174.5n 1.11550 3184.4n 1.11550
+ 3184.5n 1.11650 3194.4n 1.11650 3194.5n 1.11750 3204.4n 1.11750
+ 3204.5n 1.11850 3214.4n 1.11850 3214.5n 1.11950 3224.4n 1.11950
+ 3224.5n 1.12050 3234.4n 1.12050 3234.5n 1.12150 3244.4n 1.12150
+ 3244.5n 1.12250 3254.4n 1.12250 3254.5n 1.12350 3264.4n 1.12350
+ 3264.5n 1.12450 3274.4n 1.12450 3274.5n 1.12550 3284.4n 1.12550
+ 3284.5n 1.12650 3294.4n 1.12650 3294.5n 1.12750 3304.4n 1.12750
+ 3304.5n 1.12000 3334.4n 1.12000 3334.5n 1.17000 3364.4n 1.17000
+ 3364.5n 1.13250 3374.4n 1.13250 3374.5n 1.13350 3384.4n 1.13350
+ 3384.5n 1.13450 3394.4n 1.13450 3394.5n 1.13550 3404.4n 1.13550
+ 3404.5n 1.13650 3414.4n 1.13650 3414.5n 1.13750 3424.4n 1.13750
+ 3424.5n 1.13850 3434.4n 1.13850 3434.5n 1.13950 3444.4n 1.13950
+ 3444.5n 1.14050 3454.4n 1.14050 3454.5n 1.14150 3464.4n 1.14150
+ 3464.5n 1.14250 3474.4n 1.14250 3474.5n 1.14350 3484.4n 1.14350
+ 3484.5n 1.14450 3494.4n 1.14450 3494.5n 1.14550 3504.4n 1.14550
+ 3504.5n 1.14650 3514.4n 1.14650 3514.5n 1.14750 3524.4n 1.14750
+ 3524.5n 1.14000)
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
