* PRODAZ bench harness

* bench reference at its pin, bias current
rref vref_s vref 10
ibias vdda ibias 10u

* bench clock, 400 MHz, 50% high, 50 ps edges
vclk clk_s 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clk_s clk 50

* rail through the core grid, tester pad through 1 kOhm with the pad's own load
rmon vmon_s vmon 5
rpad pad_s pad 1k
cpad pad 0 0.5p

* control pins through their drivers' impedance
rrst rst_n_s rst_n 100
rcode0 code0_s code0 100
rcode1 code1_s code1 100
rcode2 code2_s code2 100
rcode3 code3_s code3 100
rtest test_s test 100
razdis az_dis_s az_dis 100

* loads of the outputs
cflag flag 0 20f
cdec dec 0 20f
