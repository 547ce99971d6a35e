switch on resistance

.param itest=10u vref=1.05 rdrive=200

* supplies and logic levels, each through a driver resistance
vdda supply 0 {vdd}
rdda supply vdda 1
vhigh high 0 {vdd}
vlow low 0 0
rtest0 low test0 {rdrive}
rtest1 high test1 {rdrive}
rselhigh high selhigh {rdrive}
rsellow low sellow {rdrive}
vref refsource 0 {vref}
rref refsource vref 1

* inmux on resistance, each path with the test current in both directions
vin in 0 0.9
rin in src 10
xdiv_sink src 0 test0 div_sink vdda 0 inmux
idiv_sink div_sink 0 {itest}
xdiv_source src 0 test0 div_source vdda 0 inmux
idiv_source 0 div_source {itest}
xpad_sink 0 src test1 pad_sink vdda 0 inmux
ipad_sink pad_sink 0 {itest}
xpad_source 0 src test1 pad_source vdda 0 inmux
ipad_source 0 pad_source {itest}

* tapmux on resistance through T42, the other taps from a ladder
vtap tapsource 0 0.735
rtap tapsource tap 10
xlevels vref spare t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 0 ladder
xtap_sink tap t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ selhigh sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow
+ tap_sink vdda 0 tapmux
itap_sink tap_sink 0 {itest}
xtap_source tap t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ selhigh sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow sellow
+ tap_source vdda 0 tapmux
itap_source 0 tap_source {itest}

* Shunt every node with 1 TOhm to clear a singular first matrix at the rppd inner nodes.
.option method=gear reltol=1e-4 noinit rshunt=1e12

.control
save src div_sink div_source pad_sink pad_source tap tap_sink tap_source

* sweep the inmux paths
echo "sweeping inmux on resistance, 0.70 V to 1.16 V"
dc vin 0.7 1.16 0.005
let ron_div = ((v(src) - v(div_sink)) - (v(src) - v(div_source))) / (2 * 10e-6)
let ron_pad = ((v(src) - v(pad_sink)) - (v(src) - v(pad_source))) / (2 * 10e-6)
let inmux_worst = vecmax(ron_div)
if vecmax(ron_pad) > inmux_worst
  let inmux_worst = vecmax(ron_pad)
end
echo "inmux_ron_max_ohm = $&inmux_worst"

* sweep the tapmux path
echo "sweeping tapmux on resistance, 0.735 V to 0.9975 V"
dc vtap 0.735 0.9975 0.0025
let ron_tap = ((v(tap) - v(tap_sink)) - (v(tap) - v(tap_source))) / (2 * 10e-6)
let tapmux_worst = vecmax(ron_tap)
echo "tapmux_ron_max_ohm = $&tapmux_worst"
.endc
.end
