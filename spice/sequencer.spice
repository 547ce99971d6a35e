* PRODAZ sequencer, co-simulated
.subckt sequencer CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST AZ_DIS DEC_IN FB FIX AZA CMP RST
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ TESTSEL FLAG DEC VDDD VSS

* Sense the inputs
* The bridges switch against ground, so VSS must be the deck's ground node.
Asense [CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST AZ_DIS DEC_IN]
+ [clk_d rst_n_d code0_d code1_d code2_d code3_d test_d az_dis_d dec_in_d] sequencer_sense
.model sequencer_sense adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Run the RTL in Icarus
* The pin order follows the vectors of sequencer_cosim. The 100 ps delay, near
* the clock-to-output of the sequencer's flops, replaces the model's 1 ns default.
* It also keeps each output within one 100 ps solver step of its cause: with
* 10 ps, the model shortened steps to place its outputs, and a shortened step
* that the solver then cut again left Icarus ahead of it ("time reversal").
Alogic [clk_d rst_n_d code0_d code1_d code2_d code3_d test_d az_dis_d dec_in_d]
+ [fb_d fix_d aza_d cmp_d rst_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d testsel_d flag_d dec_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

* Drive the outputs
Adrive [fb_d fix_d aza_d cmp_d rst_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d testsel_d flag_d dec_d]
+ [FB FIX AZA CMP RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ TESTSEL FLAG DEC] sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=50p t_fall=50p
.ends sequencer
