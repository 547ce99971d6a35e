* PRODAZ channel

* analog channel: divider, mux, ladder, tap mux and comparator core
.subckt prodaz_analog VMON PAD VREF IBIAS FB_I FIX_I AZA_I CMP_I RST_I
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ TESTSEL DEC_IN VDDA VDDD VSS
xdivider VMON VDIV VSS divider
xinmux VDIV PAD TESTSEL VSIG VDDA VSS inmux
xladder VREF
+ T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57
+ VSS ladder
xtapmux
+ T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VTH VDDA VSS tapmux
xcore VTH VSIG IBIAS FB_I FIX_I AZA_I CMP_I RST_I DEC_IN VDDA VDDD VSS core
.ends prodaz_analog

* whole channel with the co-simulated sequencer
.subckt prodaz VDDA VDDD VSS VMON PAD VREF IBIAS CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST AZ_DIS FLAG DEC
xanalog VMON PAD VREF IBIAS FB_I FIX_I AZA_I CMP_I RST_I
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ TESTSEL DEC_IN VDDA VDDD VSS prodaz_analog
xsequencer CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST AZ_DIS DEC_IN FB_I FIX_I AZA_I CMP_I RST_I
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ TESTSEL FLAG DEC VDDD VSS sequencer
.ends prodaz

* whole channel with the sequencer's gate netlist on standard-cell transistors
.subckt prodaz_gates VDDA VDDD VSS VMON PAD VREF IBIAS CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST AZ_DIS FLAG DEC
xanalog VMON PAD VREF IBIAS FB_I FIX_I AZA_I CMP_I RST_I
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ TESTSEL DEC_IN VDDA VDDD VSS prodaz_analog
xsequencer CLK RST_N CODE0 CODE1 CODE2 CODE3 TEST AZ_DIS DEC_IN FB_I FIX_I AZA_I CMP_I RST_I
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ TESTSEL FLAG DEC VDDD VSS sequencer_gates
.ends prodaz_gates
